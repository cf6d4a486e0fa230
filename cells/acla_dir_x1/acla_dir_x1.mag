magic
tech ihp-sg13g2
timestamp 0
<< nwell >>
rect -24 175 696 417
<< ndiff >>
rect 44 71 654 86
rect 44 71 74 101
rect 132 71 162 101
rect 220 71 250 101
rect 308 71 338 101
rect 365 71 395 101
rect 453 71 540 131
rect 510 48 597 138
rect 624 71 654 101
<< pdiff >>
rect 170 315 345 330
rect 170 312 200 342
rect 227 231 257 342
rect 222 231 263 264
rect 315 312 345 342
rect 453 234 654 249
rect 453 226 483 256
rect 510 226 540 256
rect 567 226 597 256
rect 624 226 654 256
<< psubdiff >>
rect 0 -15 672 15
<< nsubdiff >>
rect 0 363 672 393
<< poly >>
rect 81 53 94 224
rect 86 194 116 224
rect 112 53 125 176
rect 112 146 142 176
rect 169 53 182 224
rect 152 194 182 224
rect 200 53 213 176
rect 200 146 230 176
rect 257 53 270 224
rect 249 194 279 224
rect 288 53 301 176
rect 288 146 323 176
rect 345 53 358 224
rect 330 194 360 224
rect 402 53 415 222
rect 393 192 423 222
rect 433 53 446 176
rect 433 146 463 176
rect 490 53 503 176
rect 492 146 522 176
rect 547 30 560 176
rect 542 146 572 176
rect 604 53 617 276
rect 490 216 503 276
rect 547 216 560 276
rect 413 263 617 276
rect 413 240 443 270
rect 207 271 220 348
rect 186 271 216 301
rect 264 274 277 348
rect 295 274 308 348
rect 264 274 308 304
<< ndcontact >>
rect 51 78 67 94
rect 139 78 155 94
rect 227 78 243 94
rect 315 78 331 94
rect 372 78 388 94
rect 460 78 476 94
rect 517 68 533 84
rect 517 102 533 118
rect 574 68 590 84
rect 574 102 590 118
rect 631 78 647 94
<< pdcontact >>
rect 177 319 193 335
rect 234 242 250 258
rect 322 319 338 335
rect 460 233 476 249
rect 517 233 533 249
rect 574 233 590 249
rect 631 233 647 249
<< polycont >>
rect 93 201 109 217
rect 119 153 135 169
rect 159 201 175 217
rect 207 153 223 169
rect 256 201 272 217
rect 300 153 316 169
rect 337 201 353 217
rect 400 199 416 215
rect 440 153 456 169
rect 499 153 515 169
rect 549 153 565 169
rect 420 247 436 263
rect 193 278 209 294
rect 278 281 294 297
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
rect 134 44 481 60
rect 134 44 160 94
rect 310 44 336 94
rect 455 44 481 94
rect 517 -22 533 123
rect 626 -22 652 94
rect 51 73 67 258
rect 51 112 393 128
rect 222 78 248 128
rect 367 78 393 128
rect 51 242 441 258
rect 415 242 441 263
rect 172 319 198 356
rect 317 319 343 356
rect 574 63 590 128
rect 574 112 639 128
rect 623 190 639 228
rect 623 228 647 297
rect 609 112 639 200
rect 273 281 647 297
rect 517 228 533 297
rect 499 148 515 194
rect 460 194 490 224
rect 460 194 590 210
rect 460 194 476 254
rect 574 194 590 254
rect 86 194 116 224
rect 112 146 142 176
rect 152 194 182 224
rect 199 146 229 176
rect 249 194 279 224
rect 295 146 330 176
rect 330 194 360 224
rect 393 192 423 222
rect 433 146 476 176
rect 542 146 572 176
rect 172 276 216 297
<< labels >>
flabel metal1 460 194 490 224 0 FreeSans 0 0 0 0 U
port 1 nsew signal input
flabel metal1 330 194 360 224 0 FreeSans 0 0 0 0 M
port 2 nsew signal input
flabel metal1 249 194 279 224 0 FreeSans 0 0 0 0 YN
port 3 nsew signal input
flabel metal1 199 146 229 176 0 FreeSans 0 0 0 0 YE
port 4 nsew signal input
flabel metal1 86 194 116 224 0 FreeSans 0 0 0 0 YW
port 5 nsew signal input
flabel metal1 393 192 423 222 0 FreeSans 0 0 0 0 YS
port 6 nsew signal input
flabel metal1 300 146 330 176 0 FreeSans 0 0 0 0 CN
port 7 nsew signal input
flabel metal1 152 194 182 224 0 FreeSans 0 0 0 0 CE
port 8 nsew signal input
flabel metal1 112 146 142 176 0 FreeSans 0 0 0 0 CW
port 9 nsew signal input
flabel metal1 444 146 474 176 0 FreeSans 0 0 0 0 CS
port 10 nsew signal input
flabel metal1 542 146 572 176 0 FreeSans 0 0 0 0 DIS
port 11 nsew signal input
flabel metal1 184 276 214 297 0 FreeSans 0 0 0 0 PRE_N
port 12 nsew signal input
flabel metal1 609 154 639 184 0 FreeSans 0 0 0 0 Y
port 13 nsew signal output
flabel metal1 0 356 672 400 0 FreeSans 0 0 0 0 VDD
port 14 nsew power bidirectional
flabel metal1 0 -22 672 22 0 FreeSans 0 0 0 0 VSS
port 15 nsew ground bidirectional
<< properties >>
string LEFclass CORE
string LEFsite CoreSite
string LEFsymmetry X Y
string FIXED_BBOX 0 0 672 378
string MASKHINTS_PSD -7 -18 679 18 -7 176 679 360
<< end >>
