magic
tech sky130A
magscale 1 2
timestamp 1767225600
<< nwell >>
rect -38 261 222 582
<< pwell >>
rect 29 -17 63 17
<< psubdiff >>
rect 27 64 157 88
rect 27 88 29 122
rect 27 122 157 169
rect 63 88 121 122
rect 155 88 157 122
<< nsubdiff >>
rect 27 305 157 354
rect 27 354 29 388
rect 27 388 157 422
rect 27 422 29 456
rect 27 456 157 480
rect 63 354 121 388
rect 63 422 121 456
rect 155 354 157 388
rect 155 422 157 456
<< psubdiffcont >>
rect 29 88 63 122
rect 121 88 155 122
<< nsubdiffcont >>
rect 29 354 63 388
rect 29 422 63 456
rect 121 354 155 388
rect 121 422 155 456
<< locali >>
rect 0 -17 29 17
rect 0 527 29 561
rect 17 17 167 88
rect 17 88 29 122
rect 17 122 167 138
rect 17 338 167 354
rect 17 354 29 388
rect 17 388 167 422
rect 17 422 29 456
rect 17 456 167 527
rect 63 -17 121 17
rect 63 88 121 122
rect 63 354 121 388
rect 63 422 121 456
rect 63 527 121 561
rect 155 -17 184 17
rect 155 88 167 122
rect 155 354 167 388
rect 155 422 167 456
rect 155 527 184 561
<< viali >>
rect 29 -17 63 17
rect 29 527 63 561
rect 121 -17 155 17
rect 121 527 155 561
<< metal1 >>
rect 0 -48 184 -17
rect 0 -17 29 17
rect 0 17 184 48
rect 0 496 184 527
rect 0 527 29 561
rect 0 561 184 592
rect 63 -17 121 17
rect 63 527 121 561
rect 155 -17 184 17
rect 155 527 184 561
<< labels >>
flabel metal1 s 0 -48 184 48 0 FreeSans 200 0 0 0 VGND
port 1 nsew ground bidirectional abutment
flabel pwell s 29 -17 63 17 0 FreeSans 200 0 0 0 VNB
port 2 nsew ground bidirectional
flabel nwell s 29 527 63 561 0 FreeSans 200 0 0 0 VPB
port 3 nsew power bidirectional
flabel metal1 s 0 496 184 592 0 FreeSans 200 0 0 0 VPWR
port 4 nsew power bidirectional abutment
<< properties >>
string FIXED_BBOX 0 0 184 544
string MASKHINTS_NSDM 0 -38 184 38 0 279 184 506
string MASKHINTS_PSDM 0 38 184 195 0 506 184 582
string MASKHINTS_HVTP 0 250 184 582
string GENERATOR dapper.layout.generate
string LEFclass CORE
string LEFsite unithd
string LEFsymmetry X Y
<< end >>
