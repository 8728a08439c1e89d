magic
tech ihp-sg13g2
magscale 1 2
timestamp 1797437147
<< nwell >>
rect -48 350 816 1162
<< nmos >>
rect 179 96 205 156
rect 275 96 301 156
rect 371 96 397 156
rect 591 96 617 156
<< pmos >>
rect 179 520 205 580
rect 281 520 411 580
rect 591 520 617 600
<< ndiff >>
rect 111 142 179 156
rect 111 110 125 142
rect 157 110 179 142
rect 111 96 179 110
rect 205 96 275 156
rect 301 96 371 156
rect 397 142 465 156
rect 397 110 419 142
rect 451 110 465 142
rect 397 96 465 110
rect 510 142 591 156
rect 510 110 524 142
rect 556 110 591 142
rect 510 96 591 110
rect 617 142 685 156
rect 617 110 639 142
rect 671 110 685 142
rect 617 96 685 110
<< pdiff >>
rect 510 580 591 600
rect 111 566 179 580
rect 111 534 125 566
rect 157 534 179 566
rect 111 520 179 534
rect 205 566 281 580
rect 205 534 227 566
rect 259 534 281 566
rect 205 520 281 534
rect 411 576 591 580
rect 411 544 524 576
rect 556 544 591 576
rect 411 520 591 544
rect 617 576 685 600
rect 617 544 639 576
rect 671 544 685 576
rect 617 520 685 544
<< ndiffc >>
rect 125 110 157 142
rect 419 110 451 142
rect 524 110 556 142
rect 639 110 671 142
<< pdiffc >>
rect 125 534 157 566
rect 227 534 259 566
rect 524 544 556 576
rect 639 544 671 576
<< psubdiff >>
rect 0 1528 768 1542
rect 0 1496 32 1528
rect 64 1496 128 1528
rect 160 1496 224 1528
rect 256 1496 320 1528
rect 352 1496 416 1528
rect 448 1496 512 1528
rect 544 1496 608 1528
rect 640 1496 704 1528
rect 736 1496 768 1528
rect 0 1482 768 1496
rect 0 16 768 30
rect 0 -16 32 16
rect 64 -16 128 16
rect 160 -16 224 16
rect 256 -16 320 16
rect 352 -16 416 16
rect 448 -16 512 16
rect 544 -16 608 16
rect 640 -16 704 16
rect 736 -16 768 16
rect 0 -30 768 -16
<< nsubdiff >>
rect 0 772 768 786
rect 0 740 32 772
rect 64 740 128 772
rect 160 740 224 772
rect 256 740 320 772
rect 352 740 416 772
rect 448 740 512 772
rect 544 740 608 772
rect 640 740 704 772
rect 736 740 768 772
rect 0 726 768 740
<< psubdiffcont >>
rect 32 1496 64 1528
rect 128 1496 160 1528
rect 224 1496 256 1528
rect 320 1496 352 1528
rect 416 1496 448 1528
rect 512 1496 544 1528
rect 608 1496 640 1528
rect 704 1496 736 1528
rect 32 -16 64 16
rect 128 -16 160 16
rect 224 -16 256 16
rect 320 -16 352 16
rect 416 -16 448 16
rect 512 -16 544 16
rect 608 -16 640 16
rect 704 -16 736 16
<< nsubdiffcont >>
rect 32 740 64 772
rect 128 740 160 772
rect 224 740 256 772
rect 320 740 352 772
rect 416 740 448 772
rect 512 740 544 772
rect 608 740 640 772
rect 704 740 736 772
<< poly >>
rect 179 580 205 616
rect 281 580 411 616
rect 591 600 617 636
rect 179 240 205 520
rect 281 456 411 520
rect 281 424 315 456
rect 347 424 411 456
rect 281 410 411 424
rect 591 366 617 520
rect 518 352 617 366
rect 518 320 532 352
rect 564 320 617 352
rect 518 306 617 320
rect 162 226 222 240
rect 162 194 176 226
rect 208 194 222 226
rect 162 180 222 194
rect 258 226 318 240
rect 258 194 272 226
rect 304 194 318 226
rect 258 180 318 194
rect 354 226 414 240
rect 354 194 368 226
rect 400 194 414 226
rect 354 180 414 194
rect 179 156 205 180
rect 275 156 301 180
rect 371 156 397 180
rect 591 156 617 306
rect 179 48 205 96
rect 275 48 301 96
rect 371 48 397 96
rect 591 48 617 96
<< polycont >>
rect 315 424 347 456
rect 532 320 564 352
rect 176 194 208 226
rect 272 194 304 226
rect 368 194 400 226
<< metal1 >>
rect 0 1528 768 1556
rect 0 1496 32 1528
rect 64 1496 128 1528
rect 160 1496 224 1528
rect 256 1496 320 1528
rect 352 1496 416 1528
rect 448 1496 512 1528
rect 544 1496 608 1528
rect 640 1496 704 1528
rect 736 1496 768 1528
rect 0 1468 768 1496
rect 0 772 768 800
rect 0 740 32 772
rect 64 740 128 772
rect 160 740 224 772
rect 256 740 320 772
rect 352 740 416 772
rect 448 740 512 772
rect 544 740 608 772
rect 640 740 704 772
rect 736 740 768 772
rect 0 712 768 740
rect 125 566 157 712
rect 524 576 556 712
rect 125 524 157 534
rect 227 566 259 576
rect 524 534 556 544
rect 639 576 680 586
rect 671 544 680 576
rect 227 352 259 534
rect 639 456 680 544
rect 305 424 315 456
rect 347 424 680 456
rect 227 320 532 352
rect 564 320 574 352
rect 166 226 218 260
rect 166 194 176 226
rect 208 194 218 226
rect 166 188 218 194
rect 262 226 314 260
rect 262 194 272 226
rect 304 194 314 226
rect 262 188 314 194
rect 358 226 410 260
rect 358 194 368 226
rect 400 194 410 226
rect 358 188 410 194
rect 452 152 484 320
rect 125 142 157 152
rect 125 44 157 110
rect 419 142 484 152
rect 451 110 484 142
rect 419 100 484 110
rect 524 142 556 152
rect 524 44 556 110
rect 639 142 680 424
rect 671 110 680 142
rect 639 100 680 110
rect 0 16 768 44
rect 0 -16 32 16
rect 64 -16 128 16
rect 160 -16 224 16
rect 256 -16 320 16
rect 352 -16 416 16
rect 448 -16 512 16
rect 544 -16 608 16
rect 640 -16 704 16
rect 736 -16 768 16
rect 0 -44 768 -16
<< labels >>
flabel metal1 358 188 410 260 0 FreeSans 160 0 0 0 A
port 1 nsew signal input
flabel metal1 262 188 314 260 0 FreeSans 160 0 0 0 B
port 2 nsew signal input
flabel metal1 166 188 218 260 0 FreeSans 160 0 0 0 CLK
port 3 nsew clock input
flabel metal1 639 100 680 586 0 FreeSans 160 0 0 0 X
port 4 nsew signal output
flabel metal1 0 712 768 800 0 FreeSans 160 0 0 0 VDD
port 5 nsew power bidirectional abutment
flabel metal1 0 -44 768 44 0 FreeSans 160 0 0 0 VSS
port 6 nsew ground bidirectional abutment
flabel metal1 0 1468 768 1556 0 FreeSans 160 0 0 0 VSS
port 6 nsew ground bidirectional abutment
<< properties >>
string FIXED_BBOX 0 0 768 1512
string LEFclass CORE
string LEFsite me_site
string LEFsymmetry X Y
<< end >>
