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
rect 63 101 123 131
rect 109 67 123 101
rect 153 47 215 67
rect 153 67 167 101
rect 153 101 215 131
rect 201 67 215 101
rect 245 47 307 67
rect 245 67 259 101
rect 245 101 307 131
rect 293 67 307 101
rect 337 47 399 67
rect 337 67 351 101
rect 337 101 399 131
rect 385 67 399 101
rect 429 47 489 67
rect 429 67 443 101
rect 429 101 489 131
rect 477 67 489 101
<< nmos >>
rect 123 47 153 131
rect 215 47 245 131
rect 307 47 337 131
rect 399 47 429 131
<< ndiffc >>
rect 75 67 109 101
rect 167 67 201 101
rect 259 67 293 101
rect 351 67 385 101
rect 443 67 477 101
<< poly >>
rect 105 347 171 357
rect 105 357 121 391
rect 105 391 171 401
rect 123 21 153 47
rect 123 131 153 347
rect 155 357 171 391
rect 215 21 245 47
rect 215 131 245 461
rect 215 461 305 491
rect 289 347 355 357
rect 289 357 305 391
rect 289 391 355 401
rect 289 449 355 459
rect 289 459 305 461
rect 289 491 305 493
rect 289 493 355 503
rect 307 21 337 47
rect 307 131 337 347
rect 339 357 355 391
rect 339 459 355 461
rect 339 461 429 491
rect 339 491 355 493
rect 399 21 429 47
rect 399 131 429 461
<< polycont >>
rect 121 357 155 391
rect 305 357 339 391
rect 305 459 339 493
<< locali >>
rect 0 -17 29 17
rect 0 527 29 561
rect 29 85 75 101
rect 29 101 109 119
rect 29 119 63 289
rect 29 289 385 323
rect 63 -17 121 17
rect 63 527 121 561
rect 75 51 109 67
rect 105 357 121 391
rect 121 153 201 187
rect 155 -17 213 17
rect 155 357 305 391
rect 155 527 213 561
rect 167 51 201 67
rect 167 101 201 153
rect 247 -17 305 17
rect 247 527 305 561
rect 259 51 293 67
rect 259 101 293 255
rect 259 425 339 459
rect 289 459 305 493
rect 339 -17 397 17
rect 339 357 355 391
rect 339 459 355 493
rect 339 527 397 561
rect 351 51 385 67
rect 351 101 385 153
rect 351 153 431 187
rect 351 255 431 289
rect 397 221 523 255
rect 431 -17 489 17
rect 431 527 489 561
rect 443 51 477 67
rect 443 101 523 119
rect 477 85 523 101
rect 489 119 523 221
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
flabel locali s 167 51 201 117 0 FreeSans 200 0 0 0 A
port 1 nsew signal input
flabel locali s 351 51 385 117 0 FreeSans 200 0 0 0 A_N
port 2 nsew signal input
flabel locali s 259 425 293 459 0 FreeSans 200 0 0 0 B
port 3 nsew signal input
flabel locali s 121 357 155 391 0 FreeSans 200 0 0 0 B_N
port 4 nsew signal input
flabel locali s 75 51 109 117 0 FreeSans 200 0 0 0 X
port 5 nsew signal output
flabel locali s 259 51 293 117 0 FreeSans 200 0 0 0 X_N
port 6 nsew signal output
flabel metal1 s 0 -48 552 48 0 FreeSans 200 0 0 0 VGND
port 7 nsew ground bidirectional abutment
flabel pwell s 29 -17 63 17 0 FreeSans 200 0 0 0 VNB
port 8 nsew ground bidirectional
flabel nwell s 29 527 63 561 0 FreeSans 200 0 0 0 VPB
port 9 nsew power bidirectional
flabel metal1 s 0 496 552 592 0 FreeSans 200 0 0 0 VPWR
port 10 nsew power bidirectional abutment
<< properties >>
string FIXED_BBOX 0 0 552 544
string MASKHINTS_NSDM 0 -38 552 203
string MASKHINTS_PSDM 0 271 552 582
string MASKHINTS_HVTP 0 250 552 582
string GENERATOR dapper.layout.generate
string LEFclass CORE
string LEFsite unithd
string LEFsymmetry X Y
<< end >>
