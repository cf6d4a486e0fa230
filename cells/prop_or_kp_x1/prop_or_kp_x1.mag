magic
tech ihp-sg13g2
timestamp 0
<< nwell >>
rect -24 175 696 417
<< ndiff >>
rect 51 48 451 63
rect 51 48 81 78
rect 125 48 155 78
rect 199 48 229 78
rect 273 48 303 78
rect 347 48 377 78
rect 421 48 655 126
<< pdiff >>
rect 216 208 303 223
rect 216 208 246 238
rect 273 208 303 238
rect 472 208 559 223
rect 472 208 502 238
rect 529 208 559 238
<< psubdiff >>
rect 0 -15 672 15
<< nsubdiff >>
rect 0 363 672 393
<< poly >>
rect 97 30 110 126
rect 171 30 184 126
rect 245 30 258 126
rect 319 30 332 126
rect 393 30 406 126
rect 88 126 118 156
rect 162 126 192 156
rect 236 126 266 156
rect 310 126 340 156
rect 384 126 414 156
rect 455 30 468 157
rect 506 30 519 157
rect 557 30 570 157
rect 608 30 621 157
rect 455 144 650 157
rect 620 136 650 166
rect 253 190 266 291
rect 253 278 559 291
rect 529 276 559 306
rect 509 175 522 256
rect 375 175 522 188
rect 345 174 375 204
<< ndcontact >>
rect 58 55 74 71
rect 132 55 148 71
rect 206 55 222 71
rect 280 55 296 71
rect 354 55 370 71
rect 428 55 444 71
rect 428 89 444 105
rect 479 55 495 71
rect 479 89 495 105
rect 530 55 546 71
rect 530 89 546 105
rect 581 55 597 71
rect 581 89 597 105
rect 632 55 648 71
rect 632 89 648 105
<< pdcontact >>
rect 223 215 239 231
rect 280 215 296 231
rect 479 215 495 231
rect 536 215 552 231
<< polycont >>
rect 95 133 111 149
rect 169 133 185 149
rect 243 133 259 149
rect 317 133 333 149
rect 391 133 407 149
rect 627 143 643 159
rect 536 283 552 299
rect 352 181 368 197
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
<< metal1 >>
rect 0 -22 672 22
rect 0 356 672 400
rect 132 0 148 76
rect 280 0 296 76
rect 428 0 444 110
rect 530 0 546 110
rect 632 0 648 110
rect 58 50 74 110
rect 206 50 222 110
rect 354 50 370 110
rect 58 94 370 110
rect 280 94 296 236
rect 280 176 373 202
rect 479 50 495 192
rect 581 50 597 192
rect 479 176 597 192
rect 536 176 552 304
rect 533 240 555 304
rect 223 210 239 356
rect 479 210 495 356
rect 89 128 119 158
rect 158 128 188 158
rect 232 128 262 158
rect 314 128 344 158
rect 380 128 410 158
rect 620 136 650 166
<< labels >>
flabel metal1 232 128 262 158 0 FreeSans 0 0 0 0 PN
port 1 nsew signal input
flabel metal1 380 128 410 158 0 FreeSans 0 0 0 0 PE
port 2 nsew signal input
flabel metal1 158 128 188 158 0 FreeSans 0 0 0 0 PW
port 3 nsew signal input
flabel metal1 314 128 344 158 0 FreeSans 0 0 0 0 PS
port 4 nsew signal input
flabel metal1 89 128 119 158 0 FreeSans 0 0 0 0 M
port 5 nsew signal input
flabel metal1 620 136 650 166 0 FreeSans 0 0 0 0 PRE
port 6 nsew signal input
flabel metal1 533 240 555 304 0 FreeSans 0 0 0 0 P
port 7 nsew signal output
flabel metal1 0 356 672 400 0 FreeSans 0 0 0 0 VDD
port 8 nsew power bidirectional
flabel metal1 0 -22 672 22 0 FreeSans 0 0 0 0 VSS
port 9 nsew ground bidirectional
<< properties >>
string LEFclass CORE
string LEFsite CoreSite
string LEFsymmetry X Y
string FIXED_BBOX 0 0 672 378
string MASKHINTS_PSD -7 -18 679 18 -7 176 679 360
<< end >>
