magic
tech ihp-sg13g2
timestamp 0
<< nwell >>
rect -24 175 696 417
<< ndiff >>
rect 150 129 659 144
rect 150 114 180 144
rect 207 114 237 144
rect 264 114 294 144
rect 321 114 351 144
rect 378 114 408 144
rect 549 114 579 144
rect 629 48 659 144
rect 435 84 522 144
rect 492 48 565 144
rect 565 48 629 72
<< pdiff >>
rect 205 254 380 269
rect 401 254 659 269
rect 205 239 235 269
rect 262 239 292 269
rect 350 239 380 269
rect 401 239 431 269
rect 458 239 488 269
rect 515 239 545 269
rect 572 239 602 269
rect 629 239 659 269
rect 138 239 205 269
<< psubdiff >>
rect 0 -15 672 15
<< nsubdiff >>
rect 0 363 672 393
<< poly >>
rect 187 47 200 162
rect 179 39 209 69
rect 244 47 257 162
rect 242 39 272 69
rect 358 47 371 162
rect 329 39 371 69
rect 415 47 428 162
rect 400 39 430 69
rect 301 111 314 185
rect 296 185 326 215
rect 472 66 485 151
rect 458 151 488 181
rect 529 22 542 151
rect 508 151 542 181
rect 609 111 622 287
rect 242 236 255 293
rect 221 293 255 323
rect 299 236 312 300
rect 330 236 343 300
rect 299 287 343 300
rect 306 284 336 314
rect 438 199 451 287
rect 495 199 508 287
rect 552 199 565 287
rect 350 199 622 212
rect 350 187 380 217
rect 529 22 585 35
rect 572 22 585 90
<< ndcontact >>
rect 157 121 173 137
rect 271 121 287 137
rect 385 121 401 137
rect 214 121 230 137
rect 328 121 344 137
rect 442 121 458 137
rect 499 121 515 137
rect 636 121 652 137
rect 556 121 572 137
rect 499 55 515 71
rect 636 55 652 71
<< pdcontact >>
rect 212 246 228 262
rect 269 246 285 262
rect 357 246 373 262
rect 408 246 424 262
rect 465 246 481 262
rect 522 246 538 262
rect 579 246 595 262
rect 636 246 652 262
<< polycont >>
rect 186 46 202 62
rect 249 46 265 62
rect 336 46 352 62
rect 407 46 423 62
rect 303 192 319 208
rect 465 158 481 174
rect 515 158 531 174
rect 228 300 244 316
rect 313 291 329 307
rect 357 194 373 210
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
rect 152 121 178 137
rect 157 137 173 155
rect 266 121 292 137
rect 271 137 287 155
rect 380 121 406 137
rect 385 137 401 155
rect 209 121 235 137
rect 214 87 230 121
rect 323 121 349 137
rect 328 87 344 121
rect 437 121 463 137
rect 442 87 458 121
rect 494 121 520 137
rect 499 0 515 121
rect 631 121 657 137
rect 636 0 652 121
rect 551 121 577 137
rect 556 137 572 155
rect 214 87 458 103
rect 152 155 435 171
rect 207 246 233 262
rect 212 155 228 246
rect 264 246 290 262
rect 269 262 285 356
rect 352 246 378 262
rect 357 155 373 246
rect 403 246 429 262
rect 408 262 424 307
rect 459 218 491 262
rect 465 155 481 246
rect 517 246 543 262
rect 522 262 538 307
rect 574 246 600 262
rect 579 212 595 246
rect 631 246 657 262
rect 636 262 652 307
rect 636 155 652 246
rect 120 300 249 316
rect 465 212 595 228
rect 556 155 652 171
rect 308 291 657 307
rect 460 155 486 174
rect 298 189 330 218
rect 248 40 280 69
rect 328 40 360 69
rect 178 40 210 69
rect 392 40 424 69
rect 509 155 537 188
rect 120 300 152 329
rect 591 291 657 320
<< labels >>
flabel metal1 459 218 491 262 0 FreeSans 0 0 0 0 U
port 1 nsew signal input
flabel metal1 298 189 330 218 0 FreeSans 0 0 0 0 M
port 2 nsew signal input
flabel metal1 248 40 280 69 0 FreeSans 0 0 0 0 YN
port 3 nsew signal input
flabel metal1 328 40 360 69 0 FreeSans 0 0 0 0 YE
port 4 nsew signal input
flabel metal1 178 40 210 69 0 FreeSans 0 0 0 0 YW
port 5 nsew signal input
flabel metal1 392 40 424 69 0 FreeSans 0 0 0 0 YS
port 6 nsew signal input
flabel metal1 509 155 537 188 0 FreeSans 0 0 0 0 DIS
port 7 nsew signal input
flabel metal1 120 300 152 329 0 FreeSans 0 0 0 0 PRE_N
port 8 nsew signal input
flabel metal1 591 291 657 320 0 FreeSans 0 0 0 0 Y
port 9 nsew signal output
flabel metal1 0 356 672 400 0 FreeSans 0 0 0 0 VDD
port 10 nsew power bidirectional
flabel metal1 0 -22 672 22 0 FreeSans 0 0 0 0 VSS
port 11 nsew ground bidirectional
<< properties >>
string LEFclass CORE
string LEFsite CoreSite
string LEFsymmetry X Y
string FIXED_BBOX 0 0 672 378
string MASKHINTS_PSD -7 -18 679 18 -7 176 679 360
<< end >>
