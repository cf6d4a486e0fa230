magic
tech ihp-sg13g2
timestamp 0
<< nwell >>
rect -24 175 696 417
<< ndiff >>
rect 429 55 661 70
rect 429 48 459 78
rect 486 48 516 78
rect 574 48 604 78
rect 631 48 661 78
<< pdiff >>
rect 60 210 447 270
rect 60 210 189 330
rect 574 233 661 248
rect 574 225 604 255
rect 631 225 661 255
<< psubdiff >>
rect 0 -15 672 15
<< nsubdiff >>
rect 0 363 672 393
<< poly >>
rect 94 87 107 348
rect 145 87 158 348
rect 94 87 158 117
rect 196 40 209 288
rect 179 40 209 70
rect 247 40 260 288
rect 249 40 279 70
rect 298 128 311 288
rect 299 128 329 158
rect 349 40 362 288
rect 329 40 359 70
rect 400 128 413 288
rect 393 128 423 158
rect 523 37 536 117
rect 554 37 567 268
rect 523 87 576 117
rect 548 268 578 298
rect 466 37 479 257
rect 466 227 532 257
rect 611 37 624 266
rect 603 186 633 216
<< ndcontact >>
rect 436 55 452 71
rect 493 55 509 71
rect 581 55 597 71
rect 638 55 654 71
<< pdcontact >>
rect 220 217 236 233
rect 322 217 338 233
rect 424 217 440 233
rect 67 247 83 263
rect 169 247 185 263
rect 271 247 287 263
rect 373 247 389 263
rect 67 281 83 297
rect 118 295 134 311
rect 581 232 597 248
rect 638 232 654 248
<< polycont >>
rect 118 94 134 110
rect 186 47 202 63
rect 256 47 272 63
rect 306 135 322 151
rect 336 47 352 63
rect 400 135 416 151
rect 553 94 569 110
rect 555 275 571 291
rect 509 234 525 250
rect 610 193 626 209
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
rect 220 193 236 238
rect 322 193 338 238
rect 424 193 440 238
rect 67 242 83 269
rect 169 242 185 269
rect 271 242 287 269
rect 373 242 389 269
rect 67 242 83 302
rect 67 256 389 272
rect 118 290 134 356
rect 220 193 640 209
rect 113 94 486 110
rect 464 94 486 123
rect 178 40 210 69
rect 248 40 280 69
rect 298 128 330 157
rect 328 40 360 69
rect 392 128 424 157
rect 436 0 452 76
rect 581 0 597 76
rect 493 50 509 76
rect 493 60 521 76
rect 505 60 521 209
rect 638 50 654 110
rect 548 94 654 110
rect 550 275 597 291
rect 509 227 537 260
rect 581 227 597 296
rect 638 227 654 356
rect 608 180 640 209
<< labels >>
flabel metal1 464 94 486 123 0 FreeSans 0 0 0 0 U
port 1 nsew signal input
flabel metal1 298 128 330 157 0 FreeSans 0 0 0 0 M
port 2 nsew signal input
flabel metal1 248 40 280 69 0 FreeSans 0 0 0 0 YN
port 3 nsew signal input
flabel metal1 328 40 360 69 0 FreeSans 0 0 0 0 YE
port 4 nsew signal input
flabel metal1 178 40 210 69 0 FreeSans 0 0 0 0 YW
port 5 nsew signal input
flabel metal1 392 128 424 157 0 FreeSans 0 0 0 0 YS
port 6 nsew signal input
flabel metal1 509 227 537 260 0 FreeSans 0 0 0 0 DIS
port 7 nsew signal input
flabel metal1 608 180 640 209 0 FreeSans 0 0 0 0 Y
port 8 nsew signal output
flabel metal1 0 356 672 400 0 FreeSans 0 0 0 0 VDD
port 9 nsew power bidirectional
flabel metal1 0 -22 672 22 0 FreeSans 0 0 0 0 VSS
port 10 nsew ground bidirectional
<< properties >>
string LEFclass CORE
string LEFsite CoreSite
string LEFsymmetry X Y
string FIXED_BBOX 0 0 672 378
string MASKHINTS_PSD -7 -18 679 18 -7 176 679 360
<< end >>
