magic
tech ihp-sg13g2
timestamp 0
<< nwell >>
rect -24 175 696 417
<< ndiff >>
rect 19 114 49 144
rect 49 129 76 144
rect 76 114 106 144
rect 150 114 579 144
rect 435 84 579 114
rect 492 46 522 84
<< pdiff >>
rect 19 239 49 269
rect 49 254 76 269
rect 76 239 106 269
rect 106 254 164 269
rect 164 239 194 269
rect 194 254 221 269
rect 221 239 251 269
<< psubdiff >>
rect 0 -15 672 15
<< nsubdiff >>
rect 0 363 672 393
<< poly >>
rect 56 111 69 287
rect 56 151 89 181
rect 187 47 200 162
rect 179 39 209 69
rect 244 47 257 162
rect 242 39 272 69
rect 301 96 314 185
rect 296 185 326 215
rect 358 47 371 162
rect 329 39 371 69
rect 415 47 428 162
rect 400 39 430 69
rect 472 66 485 255
rect 529 66 542 164
rect 472 151 542 164
rect 458 225 488 255
rect 113 198 126 287
rect 144 198 157 287
rect 113 198 157 228
rect 201 236 214 323
rect 177 293 214 323
<< ndcontact >>
rect 26 121 42 137
rect 83 121 99 137
rect 157 121 173 137
rect 271 121 287 137
rect 385 121 401 137
rect 214 121 230 137
rect 328 121 344 137
rect 442 121 458 137
rect 556 121 572 137
rect 499 53 515 69
<< pdcontact >>
rect 26 246 42 262
rect 83 246 99 262
rect 171 246 187 262
rect 228 246 244 262
<< polycont >>
rect 66 158 82 174
rect 186 46 202 62
rect 249 46 265 62
rect 303 192 319 208
rect 336 46 352 62
rect 407 46 423 62
rect 465 232 481 248
rect 127 205 143 221
rect 184 300 200 316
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
rect 26 116 42 267
rect 26 205 148 221
rect 78 121 104 137
rect 83 0 99 137
rect 494 53 520 69
rect 499 0 515 69
rect 83 241 99 356
rect 228 241 244 356
rect 61 155 87 174
rect 61 155 420 171
rect 404 155 420 191
rect 404 175 607 191
rect 152 121 178 137
rect 157 137 173 155
rect 266 121 292 137
rect 271 137 287 155
rect 380 121 406 137
rect 385 137 401 155
rect 171 171 187 267
rect 591 175 607 320
rect 209 121 235 137
rect 214 87 230 121
rect 323 121 349 137
rect 328 87 344 121
rect 437 121 463 137
rect 442 87 458 121
rect 551 121 577 137
rect 556 87 572 121
rect 214 87 572 103
rect 120 300 205 316
rect 459 218 491 262
rect 298 189 330 218
rect 248 40 280 69
rect 328 40 360 69
rect 178 40 210 69
rect 392 40 424 69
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
flabel metal1 120 300 152 329 0 FreeSans 0 0 0 0 PRE_N
port 7 nsew signal input
flabel metal1 591 291 657 320 0 FreeSans 0 0 0 0 Y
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
