magic
tech ihp-sg13g2
timestamp 0
<< nwell >>
rect -24 175 600 417
<< ndiff >>
rect 44 48 131 118
rect 101 48 540 63
rect 189 48 219 78
rect 277 48 307 78
rect 365 48 395 78
rect 453 48 483 78
rect 510 48 540 78
<< pdiff >>
rect 44 256 125 286
rect 146 256 482 320
<< psubdiff >>
rect 0 -15 576 15
<< nsubdiff >>
rect 0 363 576 393
<< poly >>
rect 81 30 94 187
rect 85 174 115 204
rect 138 30 151 126
rect 121 126 151 156
rect 169 30 182 174
rect 160 174 190 204
rect 226 30 239 126
rect 209 126 239 156
rect 257 30 270 174
rect 249 174 279 204
rect 314 30 327 126
rect 297 126 327 156
rect 345 30 358 174
rect 337 174 367 204
rect 402 30 415 126
rect 385 126 415 156
rect 433 30 446 174
rect 425 174 455 204
rect 490 30 503 139
rect 469 126 499 156
rect 78 238 91 299
rect 69 299 99 329
rect 180 238 193 351
rect 231 238 244 351
rect 282 238 295 351
rect 333 238 346 351
rect 384 238 397 351
rect 435 238 448 351
rect 180 338 531 351
rect 518 288 531 351
rect 510 258 540 288
<< ndcontact >>
rect 51 55 67 71
rect 51 89 67 105
rect 108 55 124 71
rect 108 89 124 105
rect 196 55 212 71
rect 284 55 300 71
rect 372 55 388 71
rect 460 55 476 71
rect 517 55 533 71
<< pdcontact >>
rect 51 263 67 279
rect 102 263 118 279
rect 153 263 169 279
rect 153 297 169 313
rect 204 263 220 279
rect 204 297 220 313
rect 255 263 271 279
rect 255 297 271 313
rect 306 263 322 279
rect 306 297 322 313
rect 357 263 373 279
rect 357 297 373 313
rect 408 263 424 279
rect 408 297 424 313
rect 459 263 475 279
rect 459 297 475 313
<< polycont >>
rect 92 181 108 197
rect 128 133 144 149
rect 167 181 183 197
rect 216 133 232 149
rect 256 181 272 197
rect 304 133 320 149
rect 344 181 360 197
rect 392 133 408 149
rect 432 181 448 197
rect 476 133 492 149
rect 76 306 92 322
rect 517 265 533 281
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
rect 108 0 124 110
rect 284 0 300 76
rect 460 0 476 76
rect 51 50 67 284
rect 45 200 67 250
rect 196 50 212 110
rect 372 50 388 110
rect 517 50 533 240
rect 196 94 533 110
rect 153 224 533 240
rect 153 224 169 318
rect 255 224 271 318
rect 357 224 373 318
rect 459 224 475 318
rect 204 258 220 356
rect 306 258 322 356
rect 408 258 424 356
rect 71 306 169 322
rect 95 258 125 288
rect 510 258 540 288
rect 121 128 151 158
rect 209 128 239 158
rect 297 128 327 158
rect 385 128 415 158
rect 469 128 499 158
rect 85 176 115 206
rect 160 176 190 206
rect 249 176 279 206
rect 337 176 367 206
rect 425 176 455 206
<< labels >>
flabel metal1 95 258 125 288 0 FreeSans 0 0 0 0 U
port 1 nsew signal input
flabel metal1 469 128 499 158 0 FreeSans 0 0 0 0 M
port 2 nsew signal input
flabel metal1 209 128 239 158 0 FreeSans 0 0 0 0 YN
port 3 nsew signal input
flabel metal1 385 128 415 158 0 FreeSans 0 0 0 0 YE
port 4 nsew signal input
flabel metal1 160 176 190 206 0 FreeSans 0 0 0 0 YW
port 5 nsew signal input
flabel metal1 337 176 367 206 0 FreeSans 0 0 0 0 YS
port 6 nsew signal input
flabel metal1 249 176 279 206 0 FreeSans 0 0 0 0 CN
port 7 nsew signal input
flabel metal1 425 176 455 206 0 FreeSans 0 0 0 0 CE
port 8 nsew signal input
flabel metal1 121 128 151 158 0 FreeSans 0 0 0 0 CW
port 9 nsew signal input
flabel metal1 297 128 327 158 0 FreeSans 0 0 0 0 CS
port 10 nsew signal input
flabel metal1 85 176 115 206 0 FreeSans 0 0 0 0 DIS
port 11 nsew signal input
flabel metal1 510 258 540 288 0 FreeSans 0 0 0 0 PRE_N
port 12 nsew signal input
flabel metal1 45 200 67 250 0 FreeSans 0 0 0 0 Y
port 13 nsew signal output
flabel metal1 0 356 576 400 0 FreeSans 0 0 0 0 VDD
port 14 nsew power bidirectional
flabel metal1 0 -22 576 22 0 FreeSans 0 0 0 0 VSS
port 15 nsew ground bidirectional
<< properties >>
string LEFclass CORE
string LEFsite CoreSite
string LEFsymmetry X Y
string FIXED_BBOX 0 0 576 378
string MASKHINTS_PSD -7 -18 583 18 -7 176 583 360
<< end >>
