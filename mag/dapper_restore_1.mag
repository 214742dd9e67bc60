magic
tech sky130A
magscale 1 2
timestamp 1767225600
<< nwell >>
rect -38 261 958 582
<< pwell >>
rect 29 -17 63 17
<< ndiff >>
rect 63 47 123 67
rect 63 67 75 101
rect 63 101 123 131
rect 109 67 123 101
rect 153 47 213 67
rect 153 67 167 101
rect 153 101 213 131
rect 201 67 213 101
rect 707 47 767 67
rect 707 67 719 101
rect 707 101 767 131
rect 753 67 767 101
rect 797 47 857 67
rect 797 67 811 101
rect 797 101 857 131
rect 845 67 857 101
<< pdiff >>
rect 63 386 123 424
rect 63 424 75 458
rect 63 458 123 470
rect 109 424 123 458
rect 153 386 215 424
rect 153 424 167 458
rect 153 458 215 470
rect 201 424 215 458
rect 245 386 305 424
rect 245 424 259 458
rect 245 458 305 470
rect 293 424 305 458
rect 615 386 675 424
rect 615 424 627 458
rect 615 458 675 470
rect 661 424 675 458
rect 705 386 767 424
rect 705 424 719 458
rect 705 458 767 470
rect 753 424 767 458
rect 797 386 857 424
rect 797 424 811 458
rect 797 458 857 470
rect 845 424 857 458
<< nmos >>
rect 123 47 153 131
rect 767 47 797 131
<< pmos >>
rect 123 386 153 470
rect 215 386 245 470
rect 675 386 705 470
rect 767 386 797 470
<< ndiffc >>
rect 75 67 109 101
rect 167 67 201 101
rect 719 67 753 101
rect 811 67 845 101
<< pdiffc >>
rect 75 424 109 458
rect 167 424 201 458
rect 259 424 293 458
rect 627 424 661 458
rect 719 424 753 458
rect 811 424 845 458
<< poly >>
rect 123 21 153 47
rect 123 131 153 155
rect 123 155 305 185
rect 123 185 153 341
rect 123 341 245 371
rect 123 371 153 386
rect 123 470 153 496
rect 215 371 245 386
rect 215 470 245 496
rect 295 137 349 153
rect 295 153 305 155
rect 295 185 305 187
rect 295 187 349 203
rect 339 153 349 187
rect 479 205 533 221
rect 479 221 489 255
rect 479 255 533 271
rect 523 221 533 223
rect 523 223 705 253
rect 523 253 533 255
rect 675 253 705 341
rect 675 341 797 371
rect 675 371 705 386
rect 675 470 705 496
rect 767 21 797 47
rect 767 131 797 341
rect 767 371 797 386
rect 767 470 797 496
<< polycont >>
rect 305 153 339 187
rect 489 221 523 255
<< locali >>
rect 0 -17 29 17
rect 0 527 29 561
rect 63 -17 121 17
rect 63 527 121 561
rect 75 51 109 67
rect 75 101 109 424
rect 75 458 109 474
rect 155 -17 213 17
rect 155 527 213 561
rect 167 17 201 67
rect 167 101 201 117
rect 167 408 201 424
rect 167 458 201 527
rect 247 -17 305 17
rect 247 527 305 561
rect 259 221 489 255
rect 259 255 293 424
rect 259 458 293 474
rect 289 153 305 187
rect 339 -17 397 17
rect 339 153 661 187
rect 339 527 397 561
rect 431 -17 489 17
rect 431 527 489 561
rect 523 -17 581 17
rect 523 221 539 255
rect 523 527 581 561
rect 615 -17 673 17
rect 615 527 673 561
rect 627 187 661 424
rect 627 458 661 474
rect 707 -17 765 17
rect 707 527 765 561
rect 719 17 753 67
rect 719 101 753 117
rect 719 408 753 424
rect 719 458 753 527
rect 799 -17 857 17
rect 799 527 857 561
rect 811 51 845 67
rect 811 101 845 424
rect 811 458 845 474
rect 891 -17 920 17
rect 891 527 920 561
<< viali >>
rect 29 -17 63 17
rect 29 527 63 561
rect 121 -17 155 17
rect 121 527 155 561
rect 213 -17 247 17
rect 213 527 247 561
rect 305 -17 339 17
rect 305 527 339 561
rect 397 -17 431 17
rect 397 527 431 561
rect 489 -17 523 17
rect 489 527 523 561
rect 581 -17 615 17
rect 581 527 615 561
rect 673 -17 707 17
rect 673 527 707 561
rect 765 -17 799 17
rect 765 527 799 561
rect 857 -17 891 17
rect 857 527 891 561
<< metal1 >>
rect 0 -48 920 -17
rect 0 -17 29 17
rect 0 17 920 48
rect 0 496 920 527
rect 0 527 29 561
rect 0 561 920 592
rect 63 -17 121 17
rect 63 527 121 561
rect 155 -17 213 17
rect 155 527 213 561
rect 247 -17 305 17
rect 247 527 305 561
rect 339 -17 397 17
rect 339 527 397 561
rect 431 -17 489 17
rect 431 527 489 561
rect 523 -17 581 17
rect 523 527 581 561
rect 615 -17 673 17
rect 615 527 673 561
rect 707 -17 765 17
rect 707 527 765 561
rect 799 -17 857 17
rect 799 527 857 561
rect 891 -17 920 17
rect 891 527 920 561
<< labels >>
flabel locali s 473 221 539 255 0 FreeSans 200 0 0 0 A
port 1 nsew signal input
flabel locali s 289 153 355 187 0 FreeSans 200 0 0 0 A_N
port 2 nsew signal input
flabel locali s 75 51 109 187 0 FreeSans 200 0 0 0 X
port 3 nsew signal output
flabel locali s 811 51 845 187 0 FreeSans 200 0 0 0 X_N
port 4 nsew signal output
flabel metal1 s 0 -48 920 48 0 FreeSans 200 0 0 0 VGND
port 5 nsew ground bidirectional abutment
flabel pwell s 29 -17 63 17 0 FreeSans 200 0 0 0 VNB
port 6 nsew ground bidirectional
flabel nwell s 29 527 63 561 0 FreeSans 200 0 0 0 VPB
port 7 nsew power bidirectional
flabel metal1 s 0 496 920 592 0 FreeSans 200 0 0 0 VPWR
port 8 nsew power bidirectional abutment
<< properties >>
string FIXED_BBOX 0 0 920 544
string MASKHINTS_NSDM 0 -38 920 203
string MASKHINTS_PSDM 0 271 920 582
string MASKHINTS_HVTP 0 506 920 582 0 250 87 506 833 250 920 506 87 250 833 350
string GENERATOR dapper.generate
string LEFclass CORE
string LEFsite unithd
string LEFsymmetry X Y
<< end >>
