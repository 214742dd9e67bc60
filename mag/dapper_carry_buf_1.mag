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
rect 431 302 491 356
rect 431 356 443 390
rect 431 390 491 424
rect 431 424 443 458
rect 431 458 491 470
rect 477 356 491 390
rect 477 424 491 458
rect 521 302 583 356
rect 521 356 535 390
rect 521 390 583 424
rect 521 424 535 458
rect 521 458 583 470
rect 569 356 583 390
rect 569 424 583 458
rect 613 302 673 356
rect 613 356 627 390
rect 613 390 673 424
rect 613 424 627 458
rect 613 458 673 470
rect 661 356 673 390
rect 661 424 673 458
<< nmos >>
rect 123 47 153 131
rect 215 47 245 131
<< pmos >>
rect 123 386 153 470
rect 215 386 245 470
rect 491 302 521 470
rect 583 302 613 470
<< ndiffc >>
rect 75 67 109 101
rect 167 67 201 101
rect 259 67 293 101
<< pdiffc >>
rect 75 424 109 458
rect 167 424 201 458
rect 259 424 293 458
rect 443 356 477 390
rect 443 424 477 458
rect 535 356 569 390
rect 535 424 569 458
rect 627 356 661 390
rect 627 424 661 458
<< poly >>
rect 105 279 171 289
rect 105 289 121 323
rect 105 323 171 333
rect 123 21 153 47
rect 123 131 153 279
rect 123 333 153 386
rect 123 470 153 496
rect 155 289 171 323
rect 215 21 245 47
rect 215 131 245 155
rect 215 155 397 185
rect 215 185 245 386
rect 215 470 245 496
rect 289 245 355 255
rect 289 255 305 289
rect 289 289 355 299
rect 339 255 355 257
rect 339 257 521 287
rect 339 287 355 289
rect 381 143 447 153
rect 381 153 397 155
rect 381 185 397 187
rect 381 187 447 197
rect 431 153 447 155
rect 431 155 613 177
rect 431 177 631 185
rect 431 185 447 187
rect 491 287 521 302
rect 491 470 521 496
rect 565 185 631 187
rect 565 187 581 221
rect 565 221 631 231
rect 583 231 613 302
rect 583 470 613 496
rect 615 187 631 221
<< polycont >>
rect 121 289 155 323
rect 305 255 339 289
rect 397 153 431 187
rect 581 187 615 221
<< locali >>
rect 0 -17 29 17
rect 0 527 29 561
rect 29 85 75 101
rect 29 101 109 119
rect 29 221 213 255
rect 29 255 63 391
rect 29 391 109 424
rect 29 424 75 425
rect 63 -17 121 17
rect 63 527 121 561
rect 75 51 109 67
rect 75 119 109 153
rect 75 153 121 187
rect 75 458 109 493
rect 105 289 121 323
rect 121 323 339 357
rect 155 -17 213 17
rect 155 289 171 323
rect 155 527 213 561
rect 167 17 201 67
rect 167 101 201 117
rect 167 408 201 424
rect 167 458 201 527
rect 247 -17 305 17
rect 247 527 305 561
rect 259 51 661 67
rect 259 101 385 119
rect 259 357 293 424
rect 259 458 293 493
rect 289 255 305 289
rect 293 67 661 85
rect 293 85 385 101
rect 305 289 339 323
rect 339 -17 397 17
rect 339 255 355 289
rect 339 527 397 561
rect 381 153 397 187
rect 431 -17 489 17
rect 431 153 447 187
rect 431 527 489 561
rect 443 255 523 289
rect 443 289 477 356
rect 443 390 477 424
rect 443 458 477 493
rect 489 187 523 255
rect 523 -17 581 17
rect 523 527 581 561
rect 535 340 569 356
rect 535 390 569 424
rect 535 458 569 527
rect 565 187 581 221
rect 615 -17 673 17
rect 615 187 631 221
rect 615 527 673 561
rect 627 85 707 153
rect 627 289 707 323
rect 627 323 661 356
rect 627 390 707 391
rect 627 391 661 424
rect 627 458 661 493
rect 661 357 707 390
rect 673 153 707 289
rect 707 -17 736 17
rect 707 527 736 561
<< viali >>
rect 29 -17 63 17
rect 29 527 63 561
rect 121 -17 155 17
rect 121 153 155 187
rect 121 527 155 561
rect 213 -17 247 17
rect 213 221 247 255
rect 213 527 247 561
rect 305 -17 339 17
rect 305 527 339 561
rect 397 -17 431 17
rect 397 527 431 561
rect 489 -17 523 17
rect 489 153 523 187
rect 489 527 523 561
rect 581 -17 615 17
rect 581 221 615 255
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
rect 109 147 167 153
rect 109 153 121 187
rect 109 187 167 193
rect 155 -17 213 17
rect 155 153 167 156
rect 155 156 489 184
rect 155 184 167 187
rect 155 527 213 561
rect 201 215 259 221
rect 201 221 213 255
rect 201 255 259 261
rect 247 -17 305 17
rect 247 221 259 224
rect 247 224 581 252
rect 247 252 259 255
rect 247 527 305 561
rect 339 -17 397 17
rect 339 527 397 561
rect 431 -17 489 17
rect 431 527 489 561
rect 477 147 535 153
rect 477 153 489 156
rect 477 184 489 187
rect 477 187 535 193
rect 523 -17 581 17
rect 523 153 535 187
rect 523 527 581 561
rect 569 215 627 221
rect 569 221 581 224
rect 569 252 581 255
rect 569 255 627 261
rect 615 -17 673 17
rect 615 221 627 255
rect 615 527 673 561
rect 707 -17 736 17
rect 707 527 736 561
<< labels >>
flabel locali s 75 408 109 474 0 FreeSans 200 0 0 0 CI
port 1 nsew signal input
flabel locali s 259 408 293 474 0 FreeSans 200 0 0 0 CI_N
port 2 nsew signal input
flabel locali s 75 51 109 117 0 FreeSans 200 0 0 0 CO
port 3 nsew signal output
flabel locali s 259 51 293 117 0 FreeSans 200 0 0 0 CO_N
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
string MASKHINTS_HVTP 0 506 736 582 0 250 87 506 649 250 736 506
string GENERATOR dapper.layout.generate
string LEFclass CORE
string LEFsite unithd
string LEFsymmetry X Y
<< end >>
