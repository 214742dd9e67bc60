magic
tech sky130A
magscale 1 2
timestamp 1767225600
<< nwell >>
rect -38 261 406 582
<< pwell >>
rect 29 -17 63 17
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
<< pmos >>
rect 123 386 153 470
rect 215 386 245 470
<< pdiffc >>
rect 75 424 109 458
rect 167 424 201 458
rect 259 424 293 458
<< poly >>
rect 105 177 171 187
rect 105 187 121 221
rect 105 221 171 231
rect 105 279 171 289
rect 105 289 121 323
rect 105 323 171 333
rect 123 333 153 386
rect 123 470 153 496
rect 155 187 171 189
rect 155 189 245 219
rect 155 219 171 221
rect 155 289 171 323
rect 215 219 245 386
rect 215 470 245 496
<< polycont >>
rect 121 187 155 221
rect 121 289 155 323
<< locali >>
rect 0 -17 29 17
rect 0 527 29 561
rect 29 187 121 221
rect 29 221 63 391
rect 29 391 109 424
rect 29 424 75 425
rect 63 -17 121 17
rect 63 527 121 561
rect 75 458 109 493
rect 105 289 121 323
rect 155 -17 213 17
rect 155 187 171 221
rect 155 289 201 323
rect 155 527 213 561
rect 167 323 293 357
rect 167 408 201 424
rect 167 458 201 527
rect 247 -17 305 17
rect 247 527 305 561
rect 259 357 293 424
rect 259 458 293 493
rect 339 -17 368 17
rect 339 527 368 561
<< viali >>
rect 29 -17 63 17
rect 29 527 63 561
rect 121 -17 155 17
rect 121 527 155 561
rect 213 -17 247 17
rect 213 527 247 561
rect 305 -17 339 17
rect 305 527 339 561
<< metal1 >>
rect 0 -48 368 -17
rect 0 -17 29 17
rect 0 17 368 48
rect 0 496 368 527
rect 0 527 29 561
rect 0 561 368 592
rect 63 -17 121 17
rect 63 527 121 561
rect 155 -17 213 17
rect 155 527 213 561
rect 247 -17 305 17
rect 247 527 305 561
rect 339 -17 368 17
rect 339 527 368 561
<< labels >>
flabel locali s 75 408 109 474 0 FreeSans 200 0 0 0 A
port 1 nsew signal input
flabel locali s 259 408 293 474 0 FreeSans 200 0 0 0 A_N
port 2 nsew signal input
flabel metal1 s 0 -48 368 48 0 FreeSans 200 0 0 0 VGND
port 3 nsew ground bidirectional abutment
flabel pwell s 29 -17 63 17 0 FreeSans 200 0 0 0 VNB
port 4 nsew ground bidirectional
flabel nwell s 29 527 63 561 0 FreeSans 200 0 0 0 VPB
port 5 nsew power bidirectional
flabel metal1 s 0 496 368 592 0 FreeSans 200 0 0 0 VPWR
port 6 nsew power bidirectional abutment
<< properties >>
string FIXED_BBOX 0 0 368 544
string MASKHINTS_NSDM 0 -38 368 203
string MASKHINTS_PSDM 0 271 368 582
string MASKHINTS_HVTP 0 506 368 582 0 250 87 506 281 250 368 506 87 250 281 350
string GENERATOR dapper.layout.generate
string LEFclass CORE
string LEFsite unithd
string LEFsymmetry X Y
<< end >>
