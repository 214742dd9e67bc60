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
rect 111 273 165 289
rect 111 289 121 323
rect 111 323 165 339
rect 111 409 165 425
rect 111 425 121 459
rect 111 459 165 475
rect 123 21 153 47
rect 123 131 153 273
rect 155 289 165 323
rect 155 425 165 427
rect 155 427 429 457
rect 155 457 165 459
rect 215 21 245 47
rect 215 131 245 427
rect 295 273 349 289
rect 295 289 305 323
rect 295 323 349 339
rect 307 21 337 47
rect 307 131 337 273
rect 339 289 349 323
rect 399 21 429 47
rect 399 131 429 427
<< polycont >>
rect 121 289 155 323
rect 121 425 155 459
rect 305 289 339 323
<< locali >>
rect 0 -17 29 17
rect 0 527 29 561
rect 63 -17 121 17
rect 63 527 121 561
rect 75 51 109 67
rect 75 101 109 221
rect 75 221 477 255
rect 105 289 121 323
rect 105 425 121 459
rect 155 -17 213 17
rect 155 289 305 323
rect 155 425 247 459
rect 155 527 213 561
rect 167 51 201 67
rect 167 101 201 187
rect 247 -17 305 17
rect 247 527 305 561
rect 259 51 293 67
rect 259 101 293 187
rect 339 -17 397 17
rect 339 289 355 323
rect 339 527 397 561
rect 351 51 385 67
rect 351 101 385 187
rect 431 -17 489 17
rect 431 527 489 561
rect 443 51 477 67
rect 443 101 477 221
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
flabel locali s 167 51 201 187 0 FreeSans 200 0 0 0 A
port 1 nsew signal input
flabel locali s 351 51 385 187 0 FreeSans 200 0 0 0 A_N
port 2 nsew signal input
flabel locali s 105 425 171 459 0 FreeSans 200 0 0 0 B
port 3 nsew signal input
flabel locali s 105 289 171 323 0 FreeSans 200 0 0 0 B_N
port 4 nsew signal input
flabel locali s 75 51 109 255 0 FreeSans 200 0 0 0 X
port 5 nsew signal output
flabel locali s 259 51 293 187 0 FreeSans 200 0 0 0 X_N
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
string GENERATOR dapper.generate
string LEFclass CORE
string LEFsite unithd
string LEFsymmetry X Y
<< end >>
