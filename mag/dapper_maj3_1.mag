magic
tech sky130A
magscale 1 2
timestamp 1767225600
<< nwell >>
rect -38 261 2614 582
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
rect 615 47 675 67
rect 615 67 627 101
rect 615 101 675 131
rect 661 67 675 101
rect 705 47 767 67
rect 705 67 719 101
rect 705 101 767 131
rect 753 67 767 101
rect 797 47 859 67
rect 797 67 811 101
rect 797 101 859 131
rect 845 67 859 101
rect 889 47 951 67
rect 889 67 903 101
rect 889 101 951 131
rect 937 67 951 101
rect 981 47 1043 67
rect 981 67 995 101
rect 981 101 1043 131
rect 1029 67 1043 101
rect 1073 47 1135 67
rect 1073 67 1087 101
rect 1073 101 1135 131
rect 1121 67 1135 101
rect 1165 47 1227 67
rect 1165 67 1179 101
rect 1165 101 1227 131
rect 1213 67 1227 101
rect 1257 47 1319 67
rect 1257 67 1271 101
rect 1257 101 1319 131
rect 1305 67 1319 101
rect 1349 47 1411 67
rect 1349 67 1363 101
rect 1349 101 1411 131
rect 1397 67 1411 101
rect 1441 47 1503 67
rect 1441 67 1455 101
rect 1441 101 1503 131
rect 1489 67 1503 101
rect 1533 47 1595 67
rect 1533 67 1547 101
rect 1533 101 1595 131
rect 1581 67 1595 101
rect 1625 47 1687 67
rect 1625 67 1639 101
rect 1625 101 1687 131
rect 1673 67 1687 101
rect 1717 47 1779 67
rect 1717 67 1731 101
rect 1717 101 1779 131
rect 1765 67 1779 101
rect 1809 47 1871 67
rect 1809 67 1823 101
rect 1809 101 1871 131
rect 1857 67 1871 101
rect 1901 47 1961 67
rect 1901 67 1915 101
rect 1901 101 1961 131
rect 1949 67 1961 101
rect 2087 47 2147 67
rect 2087 67 2099 101
rect 2087 101 2147 131
rect 2133 67 2147 101
rect 2177 47 2239 67
rect 2177 67 2191 101
rect 2177 101 2239 131
rect 2225 67 2239 101
rect 2269 47 2331 67
rect 2269 67 2283 101
rect 2269 101 2331 131
rect 2317 67 2331 101
rect 2361 47 2423 67
rect 2361 67 2375 101
rect 2361 101 2423 131
rect 2409 67 2423 101
rect 2453 47 2513 67
rect 2453 67 2467 101
rect 2453 101 2513 131
rect 2501 67 2513 101
<< pdiff >>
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
rect 1719 386 1779 424
rect 1719 424 1731 458
rect 1719 458 1779 470
rect 1765 424 1779 458
rect 1809 386 1871 424
rect 1809 424 1823 458
rect 1809 458 1871 470
rect 1857 424 1871 458
rect 1901 386 1961 424
rect 1901 424 1915 458
rect 1901 458 1961 470
rect 1949 424 1961 458
<< nmos >>
rect 123 47 153 131
rect 215 47 245 131
rect 307 47 337 131
rect 399 47 429 131
rect 675 47 705 131
rect 767 47 797 131
rect 859 47 889 131
rect 951 47 981 131
rect 1043 47 1073 131
rect 1135 47 1165 131
rect 1227 47 1257 131
rect 1319 47 1349 131
rect 1411 47 1441 131
rect 1503 47 1533 131
rect 1595 47 1625 131
rect 1687 47 1717 131
rect 1779 47 1809 131
rect 1871 47 1901 131
rect 2147 47 2177 131
rect 2239 47 2269 131
rect 2331 47 2361 131
rect 2423 47 2453 131
<< pmos >>
rect 675 386 705 470
rect 767 386 797 470
rect 1779 386 1809 470
rect 1871 386 1901 470
<< ndiffc >>
rect 75 67 109 101
rect 167 67 201 101
rect 259 67 293 101
rect 351 67 385 101
rect 443 67 477 101
rect 627 67 661 101
rect 719 67 753 101
rect 811 67 845 101
rect 903 67 937 101
rect 995 67 1029 101
rect 1087 67 1121 101
rect 1179 67 1213 101
rect 1271 67 1305 101
rect 1363 67 1397 101
rect 1455 67 1489 101
rect 1547 67 1581 101
rect 1639 67 1673 101
rect 1731 67 1765 101
rect 1823 67 1857 101
rect 1915 67 1949 101
rect 2099 67 2133 101
rect 2191 67 2225 101
rect 2283 67 2317 101
rect 2375 67 2409 101
rect 2467 67 2501 101
<< pdiffc >>
rect 627 424 661 458
rect 719 424 753 458
rect 811 424 845 458
rect 1731 424 1765 458
rect 1823 424 1857 458
rect 1915 424 1949 458
<< poly >>
rect 105 279 171 289
rect 105 289 121 323
rect 105 323 171 333
rect 123 21 153 47
rect 123 131 153 146
rect 123 146 245 176
rect 123 176 153 279
rect 155 289 171 323
rect 215 21 245 47
rect 215 131 245 146
rect 307 21 337 47
rect 307 131 337 146
rect 307 146 429 176
rect 307 176 337 359
rect 307 359 489 389
rect 399 21 429 47
rect 399 131 429 146
rect 473 177 539 187
rect 473 187 489 221
rect 473 221 539 231
rect 473 347 539 357
rect 473 357 489 359
rect 473 389 489 391
rect 473 391 539 401
rect 523 187 539 189
rect 523 189 705 219
rect 523 219 539 221
rect 523 357 539 391
rect 675 21 705 47
rect 675 131 705 189
rect 675 219 705 341
rect 675 341 797 371
rect 675 371 705 386
rect 675 470 705 496
rect 749 245 815 255
rect 749 255 765 289
rect 749 289 815 299
rect 767 21 797 47
rect 767 131 797 146
rect 767 146 889 176
rect 767 299 797 341
rect 767 371 797 386
rect 767 470 797 496
rect 799 255 815 289
rect 859 21 889 47
rect 859 131 889 146
rect 859 176 889 325
rect 859 325 949 355
rect 933 313 999 323
rect 933 323 949 325
rect 933 355 949 357
rect 933 357 999 367
rect 951 21 981 47
rect 951 131 981 146
rect 951 146 1257 176
rect 983 323 999 357
rect 1043 21 1073 47
rect 1043 131 1073 146
rect 1043 176 1073 291
rect 1043 291 1133 321
rect 1117 279 1183 289
rect 1117 289 1133 291
rect 1117 321 1133 323
rect 1117 323 1183 333
rect 1135 21 1165 47
rect 1135 131 1165 146
rect 1167 289 1183 323
rect 1209 415 1275 425
rect 1209 425 1225 459
rect 1209 459 1275 469
rect 1227 21 1257 47
rect 1227 131 1257 146
rect 1259 425 1275 427
rect 1259 427 1349 457
rect 1259 457 1275 459
rect 1319 21 1349 47
rect 1319 131 1349 146
rect 1319 146 1625 176
rect 1319 176 1349 427
rect 1411 21 1441 47
rect 1411 131 1441 146
rect 1503 21 1533 47
rect 1503 131 1533 146
rect 1595 21 1625 47
rect 1595 131 1625 146
rect 1669 279 1735 289
rect 1669 289 1685 323
rect 1669 323 1735 333
rect 1687 21 1717 47
rect 1687 131 1717 146
rect 1687 146 1809 176
rect 1687 176 1717 279
rect 1719 289 1735 323
rect 1779 21 1809 47
rect 1779 131 1809 146
rect 1779 223 1869 253
rect 1779 253 1809 341
rect 1779 341 1901 371
rect 1779 371 1809 386
rect 1779 470 1809 496
rect 1853 211 2053 219
rect 1853 219 1919 221
rect 1853 221 1869 223
rect 1853 253 1869 255
rect 1853 255 1919 265
rect 1871 21 1901 47
rect 1871 131 1901 189
rect 1871 189 2053 211
rect 1871 265 1901 341
rect 1871 371 1901 386
rect 1871 470 1901 496
rect 1903 221 1919 255
rect 2037 177 2103 187
rect 2037 187 2053 189
rect 2037 219 2053 221
rect 2037 221 2103 231
rect 2037 279 2103 289
rect 2037 289 2053 323
rect 2037 323 2103 333
rect 2087 187 2103 221
rect 2087 289 2103 291
rect 2087 291 2177 321
rect 2087 321 2103 323
rect 2147 21 2177 47
rect 2147 131 2177 146
rect 2147 146 2269 176
rect 2147 176 2177 291
rect 2221 279 2287 289
rect 2221 289 2237 323
rect 2221 323 2287 333
rect 2239 21 2269 47
rect 2239 131 2269 146
rect 2271 289 2287 291
rect 2271 291 2361 321
rect 2271 321 2287 323
rect 2331 21 2361 47
rect 2331 131 2361 146
rect 2331 146 2453 176
rect 2331 176 2361 291
rect 2423 21 2453 47
rect 2423 131 2453 146
<< polycont >>
rect 121 289 155 323
rect 489 187 523 221
rect 489 357 523 391
rect 765 255 799 289
rect 949 323 983 357
rect 1133 289 1167 323
rect 1225 425 1259 459
rect 1685 289 1719 323
rect 1869 221 1903 255
rect 2053 187 2087 221
rect 2053 289 2087 323
rect 2237 289 2271 323
<< locali >>
rect 0 -17 29 17
rect 0 527 29 561
rect 63 -17 121 17
rect 63 527 121 561
rect 75 51 109 67
rect 75 101 109 221
rect 75 221 477 255
rect 75 289 121 323
rect 155 -17 213 17
rect 155 289 171 323
rect 155 527 213 561
rect 167 51 201 67
rect 247 -17 305 17
rect 247 527 305 561
rect 259 51 293 67
rect 259 101 293 221
rect 339 -17 397 17
rect 339 527 397 561
rect 351 51 385 67
rect 351 101 385 153
rect 351 357 489 391
rect 431 -17 489 17
rect 431 527 489 561
rect 443 51 477 67
rect 443 101 523 119
rect 443 187 489 221
rect 477 85 523 101
rect 489 119 523 187
rect 523 -17 581 17
rect 523 187 539 221
rect 523 357 539 391
rect 523 527 581 561
rect 581 255 661 323
rect 581 323 615 391
rect 581 391 661 424
rect 581 424 627 425
rect 615 -17 673 17
rect 615 527 673 561
rect 627 51 661 67
rect 627 101 661 255
rect 627 458 661 493
rect 707 -17 765 17
rect 707 527 765 561
rect 719 17 753 67
rect 719 101 753 117
rect 719 408 753 424
rect 719 458 753 527
rect 749 255 765 289
rect 753 153 1029 187
rect 799 -17 857 17
rect 799 255 891 289
rect 799 527 857 561
rect 811 51 845 67
rect 811 391 845 424
rect 811 458 845 459
rect 811 459 1029 493
rect 857 221 1259 255
rect 891 -17 949 17
rect 891 527 949 561
rect 903 17 937 67
rect 903 101 937 117
rect 903 323 949 357
rect 983 -17 1041 17
rect 983 323 999 357
rect 983 527 1041 561
rect 995 51 1029 67
rect 995 101 1029 153
rect 995 425 1075 459
rect 1041 357 1489 391
rect 1041 391 1075 425
rect 1075 -17 1133 17
rect 1075 527 1133 561
rect 1087 17 1121 67
rect 1087 101 1121 117
rect 1087 289 1133 323
rect 1167 -17 1225 17
rect 1167 289 1183 323
rect 1167 527 1225 561
rect 1179 51 1213 67
rect 1179 425 1225 459
rect 1225 255 1305 289
rect 1259 -17 1317 17
rect 1259 425 1275 459
rect 1259 527 1317 561
rect 1271 17 1305 67
rect 1271 101 1305 117
rect 1271 289 1363 323
rect 1351 -17 1409 17
rect 1351 527 1409 561
rect 1363 51 1397 67
rect 1443 -17 1501 17
rect 1443 527 1501 561
rect 1455 17 1489 67
rect 1455 101 1489 117
rect 1455 221 1869 255
rect 1455 255 1489 357
rect 1535 -17 1593 17
rect 1535 527 1593 561
rect 1547 51 1581 67
rect 1547 101 1581 153
rect 1547 153 1869 187
rect 1547 323 1627 357
rect 1593 357 1627 391
rect 1593 391 1765 424
rect 1593 424 1731 425
rect 1627 -17 1685 17
rect 1627 527 1685 561
rect 1639 17 1673 67
rect 1639 101 1673 117
rect 1669 289 1685 323
rect 1719 -17 1777 17
rect 1719 289 1869 323
rect 1719 527 1777 561
rect 1731 51 1765 67
rect 1731 458 1765 493
rect 1811 -17 1869 17
rect 1811 527 1869 561
rect 1823 17 1857 67
rect 1823 101 1857 117
rect 1823 408 1857 424
rect 1823 458 1857 527
rect 1903 -17 1961 17
rect 1903 221 1919 255
rect 1903 527 1961 561
rect 1915 51 1949 67
rect 1915 101 1995 119
rect 1915 391 1995 424
rect 1915 458 1949 493
rect 1949 85 1995 101
rect 1949 424 1995 425
rect 1961 119 1995 391
rect 1995 -17 2053 17
rect 1995 527 2053 561
rect 2037 187 2053 221
rect 2037 289 2053 323
rect 2053 85 2099 101
rect 2053 101 2133 119
rect 2053 119 2087 187
rect 2087 -17 2145 17
rect 2087 187 2133 221
rect 2087 289 2103 323
rect 2087 527 2145 561
rect 2099 51 2133 67
rect 2099 221 2317 255
rect 2179 -17 2237 17
rect 2179 527 2237 561
rect 2191 51 2225 67
rect 2191 101 2225 153
rect 2191 289 2237 323
rect 2271 -17 2329 17
rect 2271 289 2287 323
rect 2271 527 2329 561
rect 2283 51 2317 67
rect 2283 101 2317 153
rect 2283 153 2501 187
rect 2283 187 2317 221
rect 2363 -17 2421 17
rect 2363 527 2421 561
rect 2375 51 2409 67
rect 2455 -17 2513 17
rect 2455 527 2513 561
rect 2467 51 2501 67
rect 2467 101 2501 153
rect 2547 -17 2576 17
rect 2547 527 2576 561
<< viali >>
rect 29 -17 63 17
rect 29 527 63 561
rect 121 -17 155 17
rect 121 527 155 561
rect 167 85 201 119
rect 213 -17 247 17
rect 213 527 247 561
rect 305 -17 339 17
rect 305 527 339 561
rect 351 153 385 187
rect 397 -17 431 17
rect 397 527 431 561
rect 489 -17 523 17
rect 489 357 523 391
rect 489 527 523 561
rect 581 -17 615 17
rect 581 527 615 561
rect 673 -17 707 17
rect 673 527 707 561
rect 719 153 753 187
rect 765 -17 799 17
rect 765 527 799 561
rect 811 85 845 119
rect 857 -17 891 17
rect 857 527 891 561
rect 903 357 937 391
rect 949 -17 983 17
rect 949 527 983 561
rect 1041 -17 1075 17
rect 1041 527 1075 561
rect 1133 -17 1167 17
rect 1133 527 1167 561
rect 1179 85 1213 119
rect 1225 -17 1259 17
rect 1225 527 1259 561
rect 1317 -17 1351 17
rect 1317 527 1351 561
rect 1363 85 1397 119
rect 1363 289 1397 323
rect 1409 -17 1443 17
rect 1409 527 1443 561
rect 1501 -17 1535 17
rect 1501 527 1535 561
rect 1547 289 1581 323
rect 1593 -17 1627 17
rect 1593 527 1627 561
rect 1685 -17 1719 17
rect 1685 527 1719 561
rect 1731 85 1765 119
rect 1777 -17 1811 17
rect 1777 527 1811 561
rect 1869 -17 1903 17
rect 1869 153 1903 187
rect 1869 289 1903 323
rect 1869 527 1903 561
rect 1961 -17 1995 17
rect 1961 527 1995 561
rect 2053 -17 2087 17
rect 2053 289 2087 323
rect 2053 527 2087 561
rect 2145 -17 2179 17
rect 2145 527 2179 561
rect 2191 153 2225 187
rect 2237 -17 2271 17
rect 2237 527 2271 561
rect 2329 -17 2363 17
rect 2329 527 2363 561
rect 2375 85 2409 119
rect 2421 -17 2455 17
rect 2421 527 2455 561
rect 2513 -17 2547 17
rect 2513 527 2547 561
<< metal1 >>
rect 0 -48 2576 -17
rect 0 -17 29 17
rect 0 17 2576 48
rect 0 496 2576 527
rect 0 527 29 561
rect 0 561 2576 592
rect 63 -17 121 17
rect 63 527 121 561
rect 155 -17 213 17
rect 155 79 213 85
rect 155 85 167 119
rect 155 119 213 125
rect 155 527 213 561
rect 201 85 213 88
rect 201 88 811 116
rect 201 116 213 119
rect 247 -17 305 17
rect 247 527 305 561
rect 339 -17 397 17
rect 339 147 397 153
rect 339 153 351 187
rect 339 187 397 193
rect 339 527 397 561
rect 385 153 397 156
rect 385 156 719 184
rect 385 184 397 187
rect 431 -17 489 17
rect 431 527 489 561
rect 477 351 535 357
rect 477 357 489 391
rect 477 391 535 397
rect 523 -17 581 17
rect 523 357 535 360
rect 523 360 903 388
rect 523 388 535 391
rect 523 527 581 561
rect 615 -17 673 17
rect 615 527 673 561
rect 707 -17 765 17
rect 707 147 765 153
rect 707 153 719 156
rect 707 184 719 187
rect 707 187 765 193
rect 707 527 765 561
rect 753 153 765 187
rect 799 -17 857 17
rect 799 79 857 85
rect 799 85 811 88
rect 799 116 811 119
rect 799 119 857 125
rect 799 527 857 561
rect 845 85 857 88
rect 845 88 1179 116
rect 845 116 857 119
rect 891 -17 949 17
rect 891 351 949 357
rect 891 357 903 360
rect 891 388 903 391
rect 891 391 949 397
rect 891 527 949 561
rect 937 357 949 391
rect 983 -17 1041 17
rect 983 527 1041 561
rect 1075 -17 1133 17
rect 1075 527 1133 561
rect 1167 -17 1225 17
rect 1167 79 1225 85
rect 1167 85 1179 88
rect 1167 116 1179 119
rect 1167 119 1225 125
rect 1167 527 1225 561
rect 1213 85 1225 119
rect 1259 -17 1317 17
rect 1259 527 1317 561
rect 1351 -17 1409 17
rect 1351 79 1409 85
rect 1351 85 1363 119
rect 1351 119 1409 125
rect 1351 283 1409 289
rect 1351 289 1363 323
rect 1351 323 1409 329
rect 1351 527 1409 561
rect 1397 85 1409 88
rect 1397 88 1731 116
rect 1397 116 1409 119
rect 1397 289 1409 292
rect 1397 292 1547 320
rect 1397 320 1409 323
rect 1443 -17 1501 17
rect 1443 527 1501 561
rect 1535 -17 1593 17
rect 1535 283 1593 289
rect 1535 289 1547 292
rect 1535 320 1547 323
rect 1535 323 1593 329
rect 1535 527 1593 561
rect 1581 289 1593 323
rect 1627 -17 1685 17
rect 1627 527 1685 561
rect 1719 -17 1777 17
rect 1719 79 1777 85
rect 1719 85 1731 88
rect 1719 116 1731 119
rect 1719 119 1777 125
rect 1719 527 1777 561
rect 1765 85 1777 88
rect 1765 88 2375 116
rect 1765 116 1777 119
rect 1811 -17 1869 17
rect 1811 527 1869 561
rect 1857 147 1915 153
rect 1857 153 1869 187
rect 1857 187 1915 193
rect 1857 283 1915 289
rect 1857 289 1869 323
rect 1857 323 1915 329
rect 1903 -17 1961 17
rect 1903 153 1915 156
rect 1903 156 2191 184
rect 1903 184 1915 187
rect 1903 289 1915 292
rect 1903 292 2053 320
rect 1903 320 1915 323
rect 1903 527 1961 561
rect 1995 -17 2053 17
rect 1995 527 2053 561
rect 2041 283 2099 289
rect 2041 289 2053 292
rect 2041 320 2053 323
rect 2041 323 2099 329
rect 2087 -17 2145 17
rect 2087 289 2099 323
rect 2087 527 2145 561
rect 2179 -17 2237 17
rect 2179 147 2237 153
rect 2179 153 2191 156
rect 2179 184 2191 187
rect 2179 187 2237 193
rect 2179 527 2237 561
rect 2225 153 2237 187
rect 2271 -17 2329 17
rect 2271 527 2329 561
rect 2363 -17 2421 17
rect 2363 79 2421 85
rect 2363 85 2375 88
rect 2363 116 2375 119
rect 2363 119 2421 125
rect 2363 527 2421 561
rect 2409 85 2421 119
rect 2455 -17 2513 17
rect 2455 527 2513 561
rect 2547 -17 2576 17
rect 2547 527 2576 561
<< labels >>
flabel locali s 1685 289 1719 323 0 FreeSans 200 0 0 0 A
port 1 nsew signal input
flabel locali s 351 357 385 391 0 FreeSans 200 0 0 0 A_N
port 2 nsew signal input
flabel locali s 1179 425 1213 459 0 FreeSans 200 0 0 0 B
port 3 nsew signal input
flabel locali s 1087 289 1121 323 0 FreeSans 200 0 0 0 B_N
port 4 nsew signal input
flabel locali s 2191 289 2225 323 0 FreeSans 200 0 0 0 C
port 5 nsew signal input
flabel locali s 75 289 109 323 0 FreeSans 200 0 0 0 C_N
port 6 nsew signal input
flabel locali s 1915 51 1949 117 0 FreeSans 200 0 0 0 X
port 7 nsew signal output
flabel locali s 627 51 661 117 0 FreeSans 200 0 0 0 X_N
port 8 nsew signal output
flabel metal1 s 0 -48 2576 48 0 FreeSans 200 0 0 0 VGND
port 9 nsew ground bidirectional abutment
flabel pwell s 29 -17 63 17 0 FreeSans 200 0 0 0 VNB
port 10 nsew ground bidirectional
flabel nwell s 29 527 63 561 0 FreeSans 200 0 0 0 VPB
port 11 nsew power bidirectional
flabel metal1 s 0 496 2576 592 0 FreeSans 200 0 0 0 VPWR
port 12 nsew power bidirectional abutment
<< properties >>
string FIXED_BBOX 0 0 2576 544
string MASKHINTS_NSDM 0 -38 2576 203
string MASKHINTS_PSDM 0 271 2576 582
string MASKHINTS_HVTP 0 506 2576 582 0 250 639 506 1937 250 2576 506 639 250 1937 350
string GENERATOR dapper.layout.generate
string LEFclass CORE
string LEFsite unithd
string LEFsymmetry X Y
<< end >>
