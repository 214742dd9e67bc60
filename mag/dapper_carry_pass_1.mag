magic
tech sky130A
magscale 1 2
timestamp 1767225600
<< nwell >>
rect -38 261 774 582
<< pwell >>
rect 29 -17 63 17
<< ndiff >>
rect 63 47 123 67
rect 63 67 75 101
rect 63 101 123 131
rect 109 67 123 101
rect 153 47 215 67
rect 153 67 167 101
rect 153 101 215 131
rect 201 67 215 101
rect 245 47 305 67
rect 245 67 259 101
rect 245 101 305 131
rect 293 67 305 101
rect 431 47 491 67
rect 431 67 443 101
rect 431 101 491 131
rect 477 67 491 101
rect 521 47 583 67
rect 521 67 535 101
rect 521 101 583 131
rect 569 67 583 101
rect 613 47 673 67
rect 613 67 627 101
rect 613 101 673 131
rect 661 67 673 101
<< nmos >>
rect 123 47 153 131
rect 215 47 245 131
rect 491 47 521 131
rect 583 47 613 131
<< ndiffc >>
rect 75 67 109 101
rect 167 67 201 101
rect 259 67 293 101
rect 443 67 477 101
rect 535 67 569 101
rect 627 67 661 101
<< poly >>
rect 105 279 171 289
rect 105 289 121 323
rect 105 323 171 333
rect 123 21 153 47
rect 123 131 153 279
rect 155 289 171 323
rect 215 21 245 47
rect 215 131 245 427
rect 215 427 397 457
rect 289 279 355 289
rect 289 289 305 323
rect 289 323 355 333
rect 339 289 355 291
rect 339 291 521 321
rect 339 321 355 323
rect 381 415 447 425
rect 381 425 397 427
rect 381 457 397 459
rect 381 459 447 469
rect 431 425 447 427
rect 431 427 613 457
rect 431 457 447 459
rect 491 21 521 47
rect 491 131 521 291
rect 583 21 613 47
rect 583 131 613 427
<< polycont >>
rect 121 289 155 323
rect 305 289 339 323
rect 397 425 431 459
<< locali >>
rect 0 -17 29 17
rect 0 527 29 561
rect 29 85 75 101
rect 29 101 109 119
rect 29 153 201 187
rect 63 -17 121 17
rect 63 527 121 561
rect 75 51 109 67
rect 105 289 121 323
rect 155 -17 213 17
rect 155 289 305 323
rect 155 527 213 561
rect 167 51 201 67
rect 167 101 201 153
rect 247 -17 305 17
rect 247 527 305 561
rect 259 51 293 67
rect 259 101 339 119
rect 293 85 339 101
rect 305 153 431 187
rect 305 221 523 255
rect 339 -17 397 17
rect 339 289 355 323
rect 339 527 397 561
rect 381 425 397 459
rect 397 85 443 101
rect 397 101 477 119
rect 397 119 431 153
rect 431 -17 489 17
rect 431 425 523 459
rect 431 527 489 561
rect 443 51 477 67
rect 489 153 569 187
rect 489 187 523 221
rect 523 -17 581 17
rect 523 527 581 561
rect 535 51 569 67
rect 535 101 569 153
rect 615 -17 673 17
rect 615 527 673 561
rect 627 51 661 67
rect 627 101 707 119
rect 661 85 707 101
rect 707 -17 736 17
rect 707 527 736 561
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
<< metal1 >>
rect 0 -48 736 -17
rect 0 -17 29 17
rect 0 17 736 48
rect 0 496 736 527
rect 0 527 29 561
rect 0 561 736 592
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
rect 707 -17 736 17
rect 707 527 736 561
<< labels >>
flabel locali s 121 289 155 323 0 FreeSans 200 0 0 0 P
port 1 nsew signal input
flabel locali s 397 425 431 459 0 FreeSans 200 0 0 0 P_N
port 2 nsew signal input
flabel locali s 75 51 109 117 0 FreeSans 200 0 0 0 CI
port 3 nsew signal input
flabel locali s 443 51 477 117 0 FreeSans 200 0 0 0 CI_N
port 4 nsew signal input
flabel locali s 259 51 293 117 0 FreeSans 200 0 0 0 G
port 5 nsew signal input
flabel locali s 627 51 661 117 0 FreeSans 200 0 0 0 G_N
port 6 nsew signal input
flabel locali s 167 51 201 117 0 FreeSans 200 0 0 0 CO
port 7 nsew signal output
flabel locali s 535 51 569 117 0 FreeSans 200 0 0 0 CO_N
port 8 nsew signal output
flabel metal1 s 0 -48 736 48 0 FreeSans 200 0 0 0 VGND
port 9 nsew ground bidirectional abutment
flabel pwell s 29 -17 63 17 0 FreeSans 200 0 0 0 VNB
port 10 nsew ground bidirectional
flabel nwell s 29 527 63 561 0 FreeSans 200 0 0 0 VPB
port 11 nsew power bidirectional
flabel metal1 s 0 496 736 592 0 FreeSans 200 0 0 0 VPWR
port 12 nsew power bidirectional abutment
<< properties >>
string FIXED_BBOX 0 0 736 544
string MASKHINTS_NSDM 0 -38 736 203
string MASKHINTS_PSDM 0 271 736 582
string MASKHINTS_HVTP 0 250 736 582
string GENERATOR dapper.layout.generate
string LEFclass CORE
string LEFsite unithd
string LEFsymmetry X Y
<< end >>
