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
rect 153 47 213 67
rect 153 67 167 101
rect 153 101 213 131
rect 201 67 213 101
rect 523 47 583 67
rect 523 67 535 101
rect 523 101 583 131
rect 569 67 583 101
rect 613 47 673 67
rect 613 67 627 101
rect 613 101 673 131
rect 661 67 673 101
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
rect 431 386 491 424
rect 431 424 443 458
rect 431 458 491 470
rect 477 424 491 458
rect 521 386 583 424
rect 521 424 535 458
rect 521 458 583 470
rect 569 424 583 458
rect 613 386 673 424
rect 613 424 627 458
rect 613 458 673 470
rect 661 424 673 458
<< nmos >>
rect 123 47 153 131
rect 583 47 613 131
<< pmos >>
rect 123 386 153 470
rect 215 386 245 470
rect 491 386 521 470
rect 583 386 613 470
<< ndiffc >>
rect 75 67 109 101
rect 167 67 201 101
rect 535 67 569 101
rect 627 67 661 101
<< pdiffc >>
rect 75 424 109 458
rect 167 424 201 458
rect 259 424 293 458
rect 443 424 477 458
rect 535 424 569 458
rect 627 424 661 458
<< poly >>
rect 123 21 153 47
rect 123 131 153 341
rect 123 341 245 371
rect 123 371 153 386
rect 123 470 153 496
rect 215 291 397 321
rect 215 321 245 341
rect 215 371 245 386
rect 215 470 245 496
rect 289 143 355 153
rect 289 153 305 187
rect 289 187 355 197
rect 339 153 355 155
rect 339 155 521 185
rect 339 185 355 187
rect 381 279 447 289
rect 381 289 397 291
rect 381 321 397 323
rect 381 323 447 333
rect 431 289 447 323
rect 491 185 521 341
rect 491 341 613 371
rect 491 371 521 386
rect 491 470 521 496
rect 583 21 613 47
rect 583 131 613 341
rect 583 371 613 386
rect 583 470 613 496
<< polycont >>
rect 305 153 339 187
rect 397 289 431 323
<< locali >>
rect 0 -17 29 17
rect 0 527 29 561
rect 63 -17 121 17
rect 63 527 121 561
rect 75 51 109 67
rect 75 101 109 424
rect 75 458 109 493
rect 155 -17 213 17
rect 155 527 213 561
rect 167 17 201 67
rect 167 101 201 117
rect 167 408 201 424
rect 167 458 201 527
rect 247 -17 305 17
rect 247 527 305 561
rect 259 153 305 187
rect 259 187 293 424
rect 259 458 293 493
rect 339 -17 397 17
rect 339 153 355 187
rect 339 527 397 561
rect 381 289 397 323
rect 397 323 431 391
rect 397 391 477 424
rect 397 424 443 425
rect 431 -17 489 17
rect 431 289 447 323
rect 431 527 489 561
rect 443 458 477 493
rect 523 -17 581 17
rect 523 527 581 561
rect 535 17 569 67
rect 535 101 569 117
rect 535 408 569 424
rect 535 458 569 527
rect 615 -17 673 17
rect 615 527 673 561
rect 627 51 661 67
rect 627 101 661 424
rect 627 458 661 493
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
flabel locali s 259 408 293 474 0 FreeSans 200 0 0 0 A
port 1 nsew signal input
flabel locali s 443 408 477 474 0 FreeSans 200 0 0 0 A_N
port 2 nsew signal input
flabel locali s 75 51 109 117 0 FreeSans 200 0 0 0 X
port 3 nsew signal output
flabel locali s 627 51 661 117 0 FreeSans 200 0 0 0 X_N
port 4 nsew signal output
flabel metal1 s 0 -48 736 48 0 FreeSans 200 0 0 0 VGND
port 5 nsew ground bidirectional abutment
flabel pwell s 29 -17 63 17 0 FreeSans 200 0 0 0 VNB
port 6 nsew ground bidirectional
flabel nwell s 29 527 63 561 0 FreeSans 200 0 0 0 VPB
port 7 nsew power bidirectional
flabel metal1 s 0 496 736 592 0 FreeSans 200 0 0 0 VPWR
port 8 nsew power bidirectional abutment
<< properties >>
string FIXED_BBOX 0 0 736 544
string MASKHINTS_NSDM 0 -38 736 203
string MASKHINTS_PSDM 0 271 736 582
string MASKHINTS_HVTP 0 506 736 582 0 250 87 506 649 250 736 506 87 250 649 350
string GENERATOR dapper.layout.generate
string LEFclass CORE
string LEFsite unithd
string LEFsymmetry X Y
<< end >>
