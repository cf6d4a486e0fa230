magic
tech ihp-sg13g2
timestamp 0
<< nwell >>
rect -24 175 600 417
<< ndiff >>
rect 51 48 525 63
rect 51 48 81 78
rect 125 48 155 78
rect 199 48 229 78
rect 273 48 303 78
rect 347 48 377 78
rect 421 48 525 120
<< pdiff >>
rect 125 208 451 320
rect 472 208 553 238
<< psubdiff >>
rect 0 -15 576 15
<< nsubdiff >>
rect 0 363 576 393
<< poly >>
rect 97 30 110 126
rect 171 30 184 126
rect 245 30 258 126
rect 319 30 332 126
rect 393 30 406 126
rect 467 30 480 127
rect 88 126 118 156
rect 162 126 192 156
rect 236 126 266 156
rect 310 126 340 156
rect 384 126 414 156
rect 459 127 489 157
rect 171 190 184 351
rect 245 190 258 351
rect 319 190 332 351
rect 393 190 406 351
rect 60 338 406 351
rect 60 255 73 351
rect 51 255 81 285
rect 506 190 519 255
rect 498 255 528 285
<< ndcontact >>
rect 58 55 74 71
rect 132 55 148 71
rect 206 55 222 71
rect 280 55 296 71
rect 354 55 370 71
rect 428 55 444 71
rect 428 89 444 105
rect 502 55 518 71
rect 502 89 518 105
<< pdcontact >>
rect 132 215 148 231
rect 132 249 148 265
rect 132 283 148 299
rect 206 215 222 231
rect 206 249 222 265
rect 206 283 222 299
rect 280 215 296 231
rect 280 249 296 265
rect 280 283 296 299
rect 354 215 370 231
rect 354 249 370 265
rect 354 283 370 299
rect 428 215 444 231
rect 428 249 444 265
rect 428 283 444 299
rect 479 215 495 231
rect 530 215 546 231
<< polycont >>
rect 95 133 111 149
rect 169 133 185 149
rect 243 133 259 149
rect 317 133 333 149
rect 391 133 407 149
rect 466 134 482 150
rect 58 262 74 278
rect 505 262 521 278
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
<< metal1 >>
rect 0 -22 576 22
rect 0 356 576 400
rect 132 0 148 76
rect 280 0 296 76
rect 428 0 444 110
rect 58 50 74 110
rect 206 50 222 110
rect 354 50 370 110
rect 58 94 370 110
rect 280 94 296 192
rect 502 50 518 192
rect 502 176 549 192
rect 527 176 549 236
rect 89 128 119 158
rect 158 128 188 158
rect 232 128 262 158
rect 314 128 344 158
rect 380 128 410 158
rect 452 128 484 158
rect 132 176 444 192
rect 132 176 148 304
rect 280 176 296 304
rect 428 176 444 304
rect 206 210 222 356
rect 354 210 370 356
rect 436 262 526 278
rect 470 210 500 240
rect 51 254 81 286
<< labels >>
flabel metal1 470 210 500 240 0 FreeSans 0 0 0 0 U
port 1 nsew signal input
flabel metal1 89 128 119 158 0 FreeSans 0 0 0 0 M
port 2 nsew signal input
flabel metal1 232 128 262 158 0 FreeSans 0 0 0 0 YN
port 3 nsew signal input
flabel metal1 380 128 410 158 0 FreeSans 0 0 0 0 YE
port 4 nsew signal input
flabel metal1 158 128 188 158 0 FreeSans 0 0 0 0 YW
port 5 nsew signal input
flabel metal1 314 128 344 158 0 FreeSans 0 0 0 0 YS
port 6 nsew signal input
flabel metal1 452 128 484 158 0 FreeSans 0 0 0 0 DIS
port 7 nsew signal input
flabel metal1 51 254 81 286 0 FreeSans 0 0 0 0 PRE_N
port 8 nsew signal input
flabel metal1 527 176 549 236 0 FreeSans 0 0 0 0 Y
port 9 nsew signal output
flabel metal1 0 356 576 400 0 FreeSans 0 0 0 0 VDD
port 10 nsew power bidirectional
flabel metal1 0 -22 576 22 0 FreeSans 0 0 0 0 VSS
port 11 nsew ground bidirectional
<< properties >>
string LEFclass CORE
string LEFsite CoreSite
string LEFsymmetry X Y
string FIXED_BBOX 0 0 576 378
string MASKHINTS_PSD -7 -18 583 18 -7 176 583 360
<< end >>
