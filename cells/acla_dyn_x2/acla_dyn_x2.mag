magic
tech ihp-sg13g2
timestamp 0
<< nwell >>
rect -24 175 696 417
<< ndiff >>
rect 12 84 141 144
rect 114 114 399 144
rect 420 114 603 144
rect 424 64 603 114
rect 603 129 630 144
rect 630 114 660 144
<< pdiff >>
rect 497 219 629 279
rect 163 290 244 320
rect 244 290 302 305
rect 302 290 332 320
<< psubdiff >>
rect 0 -15 672 15
<< nsubdiff >>
rect 0 363 672 393
<< poly >>
rect 46 66 59 253
rect 97 66 110 253
rect 148 38 161 162
rect 148 38 201 68
rect 199 86 212 162
rect 199 86 232 99
rect 219 38 232 99
rect 219 38 280 68
rect 250 96 263 202
rect 250 189 328 202
rect 298 189 328 219
rect 301 38 314 162
rect 301 38 353 68
rect 352 86 365 162
rect 352 86 400 99
rect 387 38 400 99
rect 387 38 417 68
rect 454 22 467 162
rect 556 22 569 162
rect 505 22 518 181
rect 454 22 569 35
rect 507 151 537 181
rect 610 111 623 212
rect 46 240 490 253
rect 460 231 490 261
rect 369 192 399 222
rect 369 199 623 212
rect 531 199 544 297
rect 582 199 595 297
rect 197 272 210 340
rect 251 272 264 340
rect 282 272 295 340
rect 121 327 210 340
rect 121 298 151 328
rect 251 327 369 340
rect 339 307 369 337
<< polycont >>
rect 178 45 194 61
rect 257 45 273 61
rect 305 196 321 212
rect 330 45 346 61
rect 394 45 410 61
rect 514 158 530 174
rect 467 238 483 254
rect 376 199 392 215
rect 128 305 144 321
rect 346 314 362 330
<< ndcontact >>
rect 19 121 35 137
rect 70 121 86 137
rect 121 121 137 137
rect 172 121 188 137
rect 223 121 239 137
rect 274 121 290 137
rect 325 121 341 137
rect 376 121 392 137
rect 427 121 443 137
rect 478 121 494 137
rect 529 121 545 137
rect 580 121 596 137
rect 637 121 653 137
rect 478 87 494 103
rect 529 87 545 103
rect 580 87 596 103
<< pdcontact >>
rect 504 226 520 242
rect 555 245 571 261
rect 606 226 622 242
rect 170 297 186 313
rect 221 297 237 313
rect 309 297 325 313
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
rect 14 121 40 137
rect 65 121 91 137
rect 116 121 142 137
rect 167 121 193 137
rect 218 121 244 137
rect 269 121 295 137
rect 320 121 346 137
rect 371 121 397 137
rect 19 121 35 171
rect 19 155 137 171
rect 121 87 137 171
rect 223 87 239 137
rect 325 87 341 137
rect 121 87 341 103
rect 70 0 86 137
rect 172 121 188 171
rect 274 121 290 171
rect 376 121 392 171
rect 167 155 397 171
rect 178 40 210 69
rect 248 40 280 69
rect 298 189 330 218
rect 328 40 360 69
rect 392 40 424 69
rect 509 155 537 188
rect 422 87 448 137
rect 442 0 458 105
rect 524 87 550 137
rect 529 0 545 137
rect 632 121 658 137
rect 637 0 653 137
rect 478 82 494 137
rect 473 121 499 137
rect 475 137 491 171
rect 425 155 491 171
rect 425 155 441 316
rect 575 87 601 137
rect 580 121 596 171
rect 580 155 656 171
rect 640 155 656 320
rect 459 218 491 262
rect 371 199 397 215
rect 376 121 392 215
rect 504 206 520 247
rect 606 206 622 247
rect 459 206 622 224
rect 491 206 504 247
rect 550 245 576 261
rect 555 245 571 316
rect 346 300 657 316
rect 591 291 657 320
rect 170 292 186 356
rect 309 292 325 356
rect 221 155 237 318
rect 120 300 152 329
rect 346 309 362 335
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
