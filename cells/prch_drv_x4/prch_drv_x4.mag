magic
tech ihp-sg13g2
timestamp 0
<< nwell >>
rect -24 175 1032 417
<< ndiff >>
rect 89 18 385 132
rect 521 18 817 132
rect 897 48 978 122
<< pdiff >>
rect 30 208 876 320
rect 897 208 978 320
<< psubdiff >>
rect 0 -15 1008 15
rect 89 15 385 18
rect 521 15 817 18
<< nsubdiff >>
rect 0 363 1008 393
<< poly >>
rect 64 85 403 98
rect 71 54 434 67
rect 503 85 842 98
rect 472 54 835 67
rect 64 139 77 338
rect 115 139 128 338
rect 166 139 179 338
rect 217 139 230 338
rect 268 139 281 338
rect 319 139 332 338
rect 370 139 383 338
rect 421 139 434 338
rect 472 139 485 338
rect 523 139 536 338
rect 574 139 587 338
rect 625 139 638 338
rect 676 139 689 338
rect 727 139 740 338
rect 778 139 791 338
rect 829 139 842 338
rect 64 85 77 152
rect 421 54 434 152
rect 472 54 485 152
rect 829 85 842 152
rect 64 139 230 152
rect 268 139 434 152
rect 472 139 638 152
rect 676 139 944 152
rect 931 30 944 338
rect 50 90 80 120
rect 404 116 434 146
rect 455 164 485 194
rect 936 143 966 173
<< ndcontact >>
rect 110 27 126 43
rect 110 109 126 125
rect 144 27 160 43
rect 144 109 160 125
rect 178 27 194 43
rect 178 109 194 125
rect 212 27 228 43
rect 212 109 228 125
rect 246 27 262 43
rect 246 109 262 125
rect 280 27 296 43
rect 280 109 296 125
rect 314 27 330 43
rect 314 109 330 125
rect 348 27 364 43
rect 348 109 364 125
rect 542 27 558 43
rect 542 109 558 125
rect 576 27 592 43
rect 576 109 592 125
rect 610 27 626 43
rect 610 109 626 125
rect 644 27 660 43
rect 644 109 660 125
rect 678 27 694 43
rect 678 109 694 125
rect 712 27 728 43
rect 712 109 728 125
rect 746 27 762 43
rect 746 109 762 125
rect 780 27 796 43
rect 780 109 796 125
rect 904 55 920 71
rect 904 89 920 105
rect 955 55 971 71
rect 955 89 971 105
<< pdcontact >>
rect 37 218 53 234
rect 37 256 53 272
rect 37 294 53 310
rect 88 218 104 234
rect 88 256 104 272
rect 88 294 104 310
rect 139 218 155 234
rect 139 256 155 272
rect 139 294 155 310
rect 190 218 206 234
rect 190 256 206 272
rect 190 294 206 310
rect 241 218 257 234
rect 241 256 257 272
rect 241 294 257 310
rect 292 218 308 234
rect 292 256 308 272
rect 292 294 308 310
rect 343 218 359 234
rect 343 256 359 272
rect 343 294 359 310
rect 394 218 410 234
rect 394 256 410 272
rect 394 294 410 310
rect 445 218 461 234
rect 445 256 461 272
rect 445 294 461 310
rect 496 218 512 234
rect 496 256 512 272
rect 496 294 512 310
rect 547 218 563 234
rect 547 256 563 272
rect 547 294 563 310
rect 598 218 614 234
rect 598 256 614 272
rect 598 294 614 310
rect 649 218 665 234
rect 649 256 665 272
rect 649 294 665 310
rect 700 218 716 234
rect 700 256 716 272
rect 700 294 716 310
rect 751 218 767 234
rect 751 256 767 272
rect 751 294 767 310
rect 802 218 818 234
rect 802 256 818 272
rect 802 294 818 310
rect 853 218 869 234
rect 853 256 869 272
rect 853 294 869 310
rect 904 218 920 234
rect 904 256 920 272
rect 904 294 920 310
rect 955 218 971 234
rect 955 256 971 272
rect 955 294 971 310
<< polycont >>
rect 57 97 73 113
rect 411 123 427 139
rect 462 171 478 187
rect 943 150 959 166
<< psubstratepcontact >>
rect 16 -8 32 8
rect 64 -8 80 8
rect 112 -8 128 8
rect 160 -8 176 8
rect 208 -8 224 8
rect 256 -8 272 8
rect 304 -8 320 8
rect 352 -8 368 8
rect 400 -8 416 8
rect 448 -8 464 8
rect 496 -8 512 8
rect 544 -8 560 8
rect 592 -8 608 8
rect 640 -8 656 8
rect 688 -8 704 8
rect 736 -8 752 8
rect 784 -8 800 8
rect 832 -8 848 8
rect 880 -8 896 8
rect 928 -8 944 8
rect 976 -8 992 8
<< nsubstratencontact >>
rect 16 370 32 386
rect 64 370 80 386
rect 112 370 128 386
rect 160 370 176 386
rect 208 370 224 386
rect 256 370 272 386
rect 304 370 320 386
rect 352 370 368 386
rect 400 370 416 386
rect 448 370 464 386
rect 496 370 512 386
rect 544 370 560 386
rect 592 370 608 386
rect 640 370 656 386
rect 688 370 704 386
rect 736 370 752 386
rect 784 370 800 386
rect 832 370 848 386
rect 880 370 896 386
rect 928 370 944 386
rect 976 370 992 386
<< metal1 >>
rect 0 -22 1008 22
rect 0 356 1008 400
rect 105 0 369 43
rect 537 0 801 43
rect 37 213 53 400
rect 139 213 155 400
rect 241 213 257 400
rect 343 213 359 400
rect 445 213 461 400
rect 547 213 563 400
rect 649 213 665 400
rect 751 213 767 400
rect 853 213 869 400
rect 955 213 971 400
rect 955 0 971 110
rect 904 50 920 315
rect 52 66 920 82
rect 52 66 78 118
rect 100 104 385 195
rect 88 150 385 195
rect 88 190 104 315
rect 190 190 206 315
rect 292 190 308 315
rect 394 171 410 315
rect 380 171 410 200
rect 380 171 478 187
rect 462 166 478 192
rect 406 123 496 139
rect 496 104 886 195
rect 496 190 512 315
rect 598 190 614 315
rect 700 190 716 315
rect 802 190 818 315
rect 938 131 968 190
<< labels >>
flabel metal1 938 131 968 190 0 FreeSans 0 0 0 0 PRE
port 1 nsew signal input
flabel metal1 220 130 250 170 0 FreeSans 0 0 0 0 DIS
port 2 nsew signal output
flabel metal1 640 130 670 170 0 FreeSans 0 0 0 0 PRE_N
port 3 nsew signal output
flabel metal1 0 356 1008 400 0 FreeSans 0 0 0 0 VDD
port 4 nsew power bidirectional
flabel metal1 0 -22 1008 22 0 FreeSans 0 0 0 0 VSS
port 5 nsew ground bidirectional
<< properties >>
string LEFclass CORE
string LEFsite CoreSite
string LEFsymmetry X Y
string FIXED_BBOX 0 0 1008 378
string MASKHINTS_PSD -7 -18 1015 18 -7 176 1015 360
<< end >>
