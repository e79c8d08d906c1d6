magic
tech sky130A
magscale 1 2
timestamp 0
<< nwell >>
rect -38 238 314 514
<< pwell >>
rect 0 0 276 238
<< ndiff >>
rect 71 47 123 155
rect 153 47 205 155
<< pdiff >>
rect 71 275 123 429
rect 153 275 205 429
<< poly >>
rect 111 177 165 243
rect 123 21 153 455
<< scnmos >>
rect 123 47 153 155
<< scpmos >>
rect 123 275 153 429
<< locali >>
rect 0 -17 276 17
rect 0 459 276 493
rect 79 0 113 126
rect 79 288 113 476
rect 121 177 155 243
rect 163 64 197 130
rect 163 88 247 122
rect 163 284 197 418
rect 163 311 197 345
rect 213 88 247 122
<< metal1 >>
rect 0 -48 276 48
rect 0 428 276 524
rect 157 299 203 357
rect 163 311 247 345
rect 203 299 213 311
rect 207 76 253 134
rect 213 88 247 177
rect 213 143 247 227
rect 213 193 247 277
rect 213 243 247 311
rect 213 277 247 345
<< ndiffc >>
rect 79 76 113 110
rect 163 80 197 114
<< pdiffc >>
rect 79 304 113 338
rect 79 372 113 406
rect 163 300 197 334
rect 163 368 197 402
<< polycont >>
rect 121 193 155 227
<< viali >>
rect 29 -17 63 17
rect 29 459 63 493
rect 121 -17 155 17
rect 121 459 155 493
rect 163 311 197 345
rect 213 -17 247 17
rect 213 88 247 122
rect 213 459 247 493
<< labels >>
flabel locali s 121 177 155 243 0 FreeSans 200 0 0 0 A
port 1 nsew signal input
flabel metal1 s 0 -48 276 48 0 FreeSans 200 0 0 0 VGND
port 2 nsew ground bidirectional
flabel pwell s 0 0 276 238 0 FreeSans 200 0 0 0 VNB
port 3 nsew ground bidirectional
flabel nwell s -38 238 314 514 0 FreeSans 200 0 0 0 VPB
port 4 nsew power bidirectional
flabel metal1 s 0 428 276 524 0 FreeSans 200 0 0 0 VPWR
port 5 nsew power bidirectional
flabel locali s 163 64 197 130 0 FreeSans 200 0 0 0 Y
port 6 nsew signal output
flabel locali s 163 284 197 418 0 FreeSans 200 0 0 0 Y
port 6 nsew signal output
flabel locali s 197 88 247 122 0 FreeSans 200 0 0 0 Y
port 6 nsew signal output
<< properties >>
string FIXED_BBOX 0 0 276 476
string LEFclass CORE
string LEFsite d7t
string LEFsymmetry X Y
string MASKHINTS_NSDM 0 0 276 238
string MASKHINTS_PSDM 0 238 276 476
<< end >>
