magic
tech sky130A
magscale 1 2
timestamp 1767225600
<< nwell >>
rect -38 261 590 582
<< pwell >>
rect 29 -17 63 17
<< ndiff >>
rect 63 47 123 67
rect 63 67 75 101
rect 63 101 123 159
rect 109 67 123 101
rect 153 47 213 67
rect 153 67 167 101
rect 153 101 213 159
rect 201 67 213 101
rect 339 47 399 67
rect 339 67 351 101
rect 339 101 399 131
rect 385 67 399 101
rect 429 47 489 67
rect 429 67 443 101
rect 429 101 489 131
rect 477 67 489 101
<< pdiff >>
rect 63 358 123 424
rect 63 424 75 458
rect 63 458 123 470
rect 109 424 123 458
rect 153 358 213 424
rect 153 424 167 458
rect 153 458 213 470
rect 201 424 213 458
rect 339 386 399 424
rect 339 424 351 458
rect 339 458 399 470
rect 385 424 399 458
rect 429 386 489 424
rect 429 424 443 458
rect 429 458 489 470
rect 477 424 489 458
<< nmos >>
rect 123 47 153 159
rect 399 47 429 131
<< pmos >>
rect 123 358 153 470
rect 399 386 429 470
<< ndiffc >>
rect 75 67 109 101
rect 167 67 201 101
rect 351 67 385 101
rect 443 67 477 101
<< pdiffc >>
rect 75 424 109 458
rect 167 424 201 458
rect 351 424 385 458
rect 443 424 477 458
<< poly >>
rect 105 211 171 221
rect 105 221 121 255
rect 105 255 171 265
rect 123 21 153 47
rect 123 159 153 211
rect 123 265 153 358
rect 123 470 153 496
rect 155 221 171 255
rect 289 211 355 221
rect 289 221 305 255
rect 289 255 355 265
rect 339 221 355 223
rect 339 223 429 253
rect 339 253 355 255
rect 399 21 429 47
rect 399 131 429 223
rect 399 253 429 386
rect 399 470 429 496
<< polycont >>
rect 121 221 155 255
rect 305 221 339 255
<< locali >>
rect 0 -17 29 17
rect 0 527 29 561
rect 63 -17 121 17
rect 63 527 121 561
rect 75 17 109 67
rect 75 101 109 117
rect 75 221 121 255
rect 75 408 109 424
rect 75 458 109 527
rect 155 -17 213 17
rect 155 221 171 255
rect 155 527 213 561
rect 167 17 201 67
rect 167 101 201 117
rect 167 408 201 424
rect 167 458 201 527
rect 247 -17 305 17
rect 247 527 305 561
rect 259 221 305 255
rect 339 -17 397 17
rect 339 221 355 255
rect 339 527 397 561
rect 351 51 385 67
rect 351 101 385 153
rect 351 153 431 187
rect 351 289 431 323
rect 351 323 385 424
rect 351 458 385 493
rect 397 187 431 289
rect 431 -17 489 17
rect 431 527 489 561
rect 443 17 477 67
rect 443 101 477 117
rect 443 408 477 424
rect 443 458 477 527
rect 523 -17 552 17
rect 523 527 552 561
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
<< metal1 >>
rect 0 -48 552 -17
rect 0 -17 29 17
rect 0 17 552 48
rect 0 496 552 527
rect 0 527 29 561
rect 0 561 552 592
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
rect 523 -17 552 17
rect 523 527 552 561
<< labels >>
flabel locali s 75 221 109 255 0 FreeSans 200 0 0 0 A
port 1 nsew signal input
flabel locali s 259 221 293 255 0 FreeSans 200 0 0 0 A_N
port 2 nsew signal input
flabel locali s 351 51 385 117 0 FreeSans 200 0 0 0 X
port 3 nsew signal output
flabel metal1 s 0 -48 552 48 0 FreeSans 200 0 0 0 VGND
port 4 nsew ground bidirectional abutment
flabel pwell s 29 -17 63 17 0 FreeSans 200 0 0 0 VNB
port 5 nsew ground bidirectional
flabel nwell s 29 527 63 561 0 FreeSans 200 0 0 0 VPB
port 6 nsew power bidirectional
flabel metal1 s 0 496 552 592 0 FreeSans 200 0 0 0 VPWR
port 7 nsew power bidirectional abutment
<< properties >>
string FIXED_BBOX 0 0 552 544
string MASKHINTS_NSDM 0 -38 552 203
string MASKHINTS_PSDM 0 271 552 582
string MASKHINTS_HVTP 0 506 552 582 0 250 87 506 465 250 552 506
string GENERATOR dapper.layout.generate
string LEFclass CORE
string LEFsite unithd
string LEFsymmetry X Y
<< end >>
