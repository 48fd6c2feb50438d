magic
tech ihp-sg13g2
magscale 1 2
timestamp 1798124008
<< checkpaint >>
rect -2081 2265 2081 2274
rect -2094 2200 2094 2265
rect -2132 -2200 2132 2200
rect -2094 -2265 2094 -2200
rect -2081 -2274 2081 -2265
<< nmos >>
rect -64 -200 -38 200
rect 38 -200 64 200
<< ndiff >>
rect -132 186 -64 200
rect -132 -186 -118 186
rect -86 -186 -64 186
rect -132 -200 -64 -186
rect -38 186 38 200
rect -38 -186 -16 186
rect 16 -186 38 186
rect -38 -200 38 -186
rect 64 186 132 200
rect 64 -186 86 186
rect 118 -186 132 186
rect 64 -200 132 -186
<< ndiffc >>
rect -118 -186 -86 186
rect -16 -186 16 186
rect 86 -186 118 186
<< poly >>
rect -81 260 -21 274
rect -81 228 -67 260
rect -35 228 -21 260
rect -81 214 -21 228
rect 21 260 81 274
rect 21 228 35 260
rect 67 228 81 260
rect 21 214 81 228
rect -64 200 -38 214
rect 38 200 64 214
rect -64 -214 -38 -200
rect 38 -214 64 -200
rect -81 -228 -21 -214
rect -81 -260 -67 -228
rect -35 -260 -21 -228
rect -81 -274 -21 -260
rect 21 -228 81 -214
rect 21 -260 35 -228
rect 67 -260 81 -228
rect 21 -274 81 -260
<< polycont >>
rect -67 228 -35 260
rect 35 228 67 260
rect -67 -260 -35 -228
rect 35 -260 67 -228
<< metal1 >>
rect -94 264 -8 265
rect -94 224 -71 264
rect -31 224 -8 264
rect -94 223 -8 224
rect 8 264 94 265
rect 8 224 31 264
rect 71 224 94 264
rect 8 223 94 224
rect -128 164 -118 186
rect -86 164 -76 186
rect -128 -164 -122 164
rect -82 -164 -76 164
rect -128 -186 -118 -164
rect -86 -186 -76 -164
rect -26 164 -16 186
rect 16 164 26 186
rect -26 -164 -20 164
rect 20 -164 26 164
rect -26 -186 -16 -164
rect 16 -186 26 -164
rect 76 164 86 186
rect 118 164 128 186
rect 76 -164 82 164
rect 122 -164 128 164
rect 76 -186 86 -164
rect 118 -186 128 -164
rect -94 -224 -8 -223
rect -94 -264 -71 -224
rect -31 -264 -8 -224
rect -94 -265 -8 -264
rect 8 -224 94 -223
rect 8 -264 31 -224
rect 71 -264 94 -224
rect 8 -265 94 -264
<< via1 >>
rect -71 260 -31 264
rect -71 228 -67 260
rect -67 228 -35 260
rect -35 228 -31 260
rect -71 224 -31 228
rect 31 260 71 264
rect 31 228 35 260
rect 35 228 67 260
rect 67 228 71 260
rect 31 224 71 228
rect -122 -164 -118 164
rect -118 -164 -86 164
rect -86 -164 -82 164
rect -20 -164 -16 164
rect -16 -164 16 164
rect 16 -164 20 164
rect 82 -164 86 164
rect 86 -164 118 164
rect 118 -164 122 164
rect -71 -228 -31 -224
rect -71 -260 -67 -228
rect -67 -260 -35 -228
rect -35 -260 -31 -228
rect -71 -264 -31 -260
rect 31 -228 71 -224
rect 31 -260 35 -228
rect 35 -260 67 -228
rect 67 -260 71 -228
rect 31 -264 71 -260
<< metal2 >>
rect -71 264 -31 273
rect -71 215 -31 224
rect 31 264 71 273
rect 31 215 71 224
rect -122 164 -82 173
rect -122 -173 -82 -164
rect -20 164 20 173
rect -20 -173 20 -164
rect 82 164 122 173
rect 82 -173 122 -164
rect -71 -224 -31 -215
rect -71 -273 -31 -264
rect 31 -224 71 -215
rect 31 -273 71 -264
<< labels >>
rlabel ndiffc -102 0 -102 0 0 D0
port 1 nsew
rlabel polycont -51 244 -51 244 0 G0
port 2 nsew
rlabel ndiffc 0 0 0 0 0 S1
port 3 nsew
rlabel polycont 51 244 51 244 0 G1
port 4 nsew
<< properties >>
string gencell sg13_lv_nmos
string library sg13g2
string parameters w 2.0 l 0.13 m 1 nf 2 diffcov 100 polycov 100 guard 0 glc 1 grc 1 gtc 1 gbc 1 tbcov 100 rlcov 100 topc 1 botc 1 poverlap 0 doverlap 1 lmin 0.13 wmin 0.15 class mosfet compatible {sg13_lv_nmos sg13_hv_nmos} full_metal 1 conn_gates 0 gate_ring 0 doports 1 viasrc 100 viadrn 100 viagate 100 ccols 1 viagb 0 viagr 0 viagl 0 viagt 0
<< end >>
