DAC unit capacitance spread under kit mismatch, 128 separate units

* Each unit is its own instance, so each draws its own mismatch. Its top plate is driven
* at 1 MHz through a sense source and 100 ohm, its line holds the bottom plate at VREFN.
vdd vdd 0 {vdd}
vrefp vrefp 0 {vref}
vrefn vrefn 0 0
vdrive drive_source 0 dc 0.6 ac 1
rdrive drive_source drive 100

vsense0 drive top0 0
xunit0 top0 vdd vrefp vrefn 0 dac_unit
vsense1 drive top1 0
xunit1 top1 vdd vrefp vrefn 0 dac_unit
vsense2 drive top2 0
xunit2 top2 vdd vrefp vrefn 0 dac_unit
vsense3 drive top3 0
xunit3 top3 vdd vrefp vrefn 0 dac_unit
vsense4 drive top4 0
xunit4 top4 vdd vrefp vrefn 0 dac_unit
vsense5 drive top5 0
xunit5 top5 vdd vrefp vrefn 0 dac_unit
vsense6 drive top6 0
xunit6 top6 vdd vrefp vrefn 0 dac_unit
vsense7 drive top7 0
xunit7 top7 vdd vrefp vrefn 0 dac_unit
vsense8 drive top8 0
xunit8 top8 vdd vrefp vrefn 0 dac_unit
vsense9 drive top9 0
xunit9 top9 vdd vrefp vrefn 0 dac_unit
vsense10 drive top10 0
xunit10 top10 vdd vrefp vrefn 0 dac_unit
vsense11 drive top11 0
xunit11 top11 vdd vrefp vrefn 0 dac_unit
vsense12 drive top12 0
xunit12 top12 vdd vrefp vrefn 0 dac_unit
vsense13 drive top13 0
xunit13 top13 vdd vrefp vrefn 0 dac_unit
vsense14 drive top14 0
xunit14 top14 vdd vrefp vrefn 0 dac_unit
vsense15 drive top15 0
xunit15 top15 vdd vrefp vrefn 0 dac_unit
vsense16 drive top16 0
xunit16 top16 vdd vrefp vrefn 0 dac_unit
vsense17 drive top17 0
xunit17 top17 vdd vrefp vrefn 0 dac_unit
vsense18 drive top18 0
xunit18 top18 vdd vrefp vrefn 0 dac_unit
vsense19 drive top19 0
xunit19 top19 vdd vrefp vrefn 0 dac_unit
vsense20 drive top20 0
xunit20 top20 vdd vrefp vrefn 0 dac_unit
vsense21 drive top21 0
xunit21 top21 vdd vrefp vrefn 0 dac_unit
vsense22 drive top22 0
xunit22 top22 vdd vrefp vrefn 0 dac_unit
vsense23 drive top23 0
xunit23 top23 vdd vrefp vrefn 0 dac_unit
vsense24 drive top24 0
xunit24 top24 vdd vrefp vrefn 0 dac_unit
vsense25 drive top25 0
xunit25 top25 vdd vrefp vrefn 0 dac_unit
vsense26 drive top26 0
xunit26 top26 vdd vrefp vrefn 0 dac_unit
vsense27 drive top27 0
xunit27 top27 vdd vrefp vrefn 0 dac_unit
vsense28 drive top28 0
xunit28 top28 vdd vrefp vrefn 0 dac_unit
vsense29 drive top29 0
xunit29 top29 vdd vrefp vrefn 0 dac_unit
vsense30 drive top30 0
xunit30 top30 vdd vrefp vrefn 0 dac_unit
vsense31 drive top31 0
xunit31 top31 vdd vrefp vrefn 0 dac_unit
vsense32 drive top32 0
xunit32 top32 vdd vrefp vrefn 0 dac_unit
vsense33 drive top33 0
xunit33 top33 vdd vrefp vrefn 0 dac_unit
vsense34 drive top34 0
xunit34 top34 vdd vrefp vrefn 0 dac_unit
vsense35 drive top35 0
xunit35 top35 vdd vrefp vrefn 0 dac_unit
vsense36 drive top36 0
xunit36 top36 vdd vrefp vrefn 0 dac_unit
vsense37 drive top37 0
xunit37 top37 vdd vrefp vrefn 0 dac_unit
vsense38 drive top38 0
xunit38 top38 vdd vrefp vrefn 0 dac_unit
vsense39 drive top39 0
xunit39 top39 vdd vrefp vrefn 0 dac_unit
vsense40 drive top40 0
xunit40 top40 vdd vrefp vrefn 0 dac_unit
vsense41 drive top41 0
xunit41 top41 vdd vrefp vrefn 0 dac_unit
vsense42 drive top42 0
xunit42 top42 vdd vrefp vrefn 0 dac_unit
vsense43 drive top43 0
xunit43 top43 vdd vrefp vrefn 0 dac_unit
vsense44 drive top44 0
xunit44 top44 vdd vrefp vrefn 0 dac_unit
vsense45 drive top45 0
xunit45 top45 vdd vrefp vrefn 0 dac_unit
vsense46 drive top46 0
xunit46 top46 vdd vrefp vrefn 0 dac_unit
vsense47 drive top47 0
xunit47 top47 vdd vrefp vrefn 0 dac_unit
vsense48 drive top48 0
xunit48 top48 vdd vrefp vrefn 0 dac_unit
vsense49 drive top49 0
xunit49 top49 vdd vrefp vrefn 0 dac_unit
vsense50 drive top50 0
xunit50 top50 vdd vrefp vrefn 0 dac_unit
vsense51 drive top51 0
xunit51 top51 vdd vrefp vrefn 0 dac_unit
vsense52 drive top52 0
xunit52 top52 vdd vrefp vrefn 0 dac_unit
vsense53 drive top53 0
xunit53 top53 vdd vrefp vrefn 0 dac_unit
vsense54 drive top54 0
xunit54 top54 vdd vrefp vrefn 0 dac_unit
vsense55 drive top55 0
xunit55 top55 vdd vrefp vrefn 0 dac_unit
vsense56 drive top56 0
xunit56 top56 vdd vrefp vrefn 0 dac_unit
vsense57 drive top57 0
xunit57 top57 vdd vrefp vrefn 0 dac_unit
vsense58 drive top58 0
xunit58 top58 vdd vrefp vrefn 0 dac_unit
vsense59 drive top59 0
xunit59 top59 vdd vrefp vrefn 0 dac_unit
vsense60 drive top60 0
xunit60 top60 vdd vrefp vrefn 0 dac_unit
vsense61 drive top61 0
xunit61 top61 vdd vrefp vrefn 0 dac_unit
vsense62 drive top62 0
xunit62 top62 vdd vrefp vrefn 0 dac_unit
vsense63 drive top63 0
xunit63 top63 vdd vrefp vrefn 0 dac_unit
vsense64 drive top64 0
xunit64 top64 vdd vrefp vrefn 0 dac_unit
vsense65 drive top65 0
xunit65 top65 vdd vrefp vrefn 0 dac_unit
vsense66 drive top66 0
xunit66 top66 vdd vrefp vrefn 0 dac_unit
vsense67 drive top67 0
xunit67 top67 vdd vrefp vrefn 0 dac_unit
vsense68 drive top68 0
xunit68 top68 vdd vrefp vrefn 0 dac_unit
vsense69 drive top69 0
xunit69 top69 vdd vrefp vrefn 0 dac_unit
vsense70 drive top70 0
xunit70 top70 vdd vrefp vrefn 0 dac_unit
vsense71 drive top71 0
xunit71 top71 vdd vrefp vrefn 0 dac_unit
vsense72 drive top72 0
xunit72 top72 vdd vrefp vrefn 0 dac_unit
vsense73 drive top73 0
xunit73 top73 vdd vrefp vrefn 0 dac_unit
vsense74 drive top74 0
xunit74 top74 vdd vrefp vrefn 0 dac_unit
vsense75 drive top75 0
xunit75 top75 vdd vrefp vrefn 0 dac_unit
vsense76 drive top76 0
xunit76 top76 vdd vrefp vrefn 0 dac_unit
vsense77 drive top77 0
xunit77 top77 vdd vrefp vrefn 0 dac_unit
vsense78 drive top78 0
xunit78 top78 vdd vrefp vrefn 0 dac_unit
vsense79 drive top79 0
xunit79 top79 vdd vrefp vrefn 0 dac_unit
vsense80 drive top80 0
xunit80 top80 vdd vrefp vrefn 0 dac_unit
vsense81 drive top81 0
xunit81 top81 vdd vrefp vrefn 0 dac_unit
vsense82 drive top82 0
xunit82 top82 vdd vrefp vrefn 0 dac_unit
vsense83 drive top83 0
xunit83 top83 vdd vrefp vrefn 0 dac_unit
vsense84 drive top84 0
xunit84 top84 vdd vrefp vrefn 0 dac_unit
vsense85 drive top85 0
xunit85 top85 vdd vrefp vrefn 0 dac_unit
vsense86 drive top86 0
xunit86 top86 vdd vrefp vrefn 0 dac_unit
vsense87 drive top87 0
xunit87 top87 vdd vrefp vrefn 0 dac_unit
vsense88 drive top88 0
xunit88 top88 vdd vrefp vrefn 0 dac_unit
vsense89 drive top89 0
xunit89 top89 vdd vrefp vrefn 0 dac_unit
vsense90 drive top90 0
xunit90 top90 vdd vrefp vrefn 0 dac_unit
vsense91 drive top91 0
xunit91 top91 vdd vrefp vrefn 0 dac_unit
vsense92 drive top92 0
xunit92 top92 vdd vrefp vrefn 0 dac_unit
vsense93 drive top93 0
xunit93 top93 vdd vrefp vrefn 0 dac_unit
vsense94 drive top94 0
xunit94 top94 vdd vrefp vrefn 0 dac_unit
vsense95 drive top95 0
xunit95 top95 vdd vrefp vrefn 0 dac_unit
vsense96 drive top96 0
xunit96 top96 vdd vrefp vrefn 0 dac_unit
vsense97 drive top97 0
xunit97 top97 vdd vrefp vrefn 0 dac_unit
vsense98 drive top98 0
xunit98 top98 vdd vrefp vrefn 0 dac_unit
vsense99 drive top99 0
xunit99 top99 vdd vrefp vrefn 0 dac_unit
vsense100 drive top100 0
xunit100 top100 vdd vrefp vrefn 0 dac_unit
vsense101 drive top101 0
xunit101 top101 vdd vrefp vrefn 0 dac_unit
vsense102 drive top102 0
xunit102 top102 vdd vrefp vrefn 0 dac_unit
vsense103 drive top103 0
xunit103 top103 vdd vrefp vrefn 0 dac_unit
vsense104 drive top104 0
xunit104 top104 vdd vrefp vrefn 0 dac_unit
vsense105 drive top105 0
xunit105 top105 vdd vrefp vrefn 0 dac_unit
vsense106 drive top106 0
xunit106 top106 vdd vrefp vrefn 0 dac_unit
vsense107 drive top107 0
xunit107 top107 vdd vrefp vrefn 0 dac_unit
vsense108 drive top108 0
xunit108 top108 vdd vrefp vrefn 0 dac_unit
vsense109 drive top109 0
xunit109 top109 vdd vrefp vrefn 0 dac_unit
vsense110 drive top110 0
xunit110 top110 vdd vrefp vrefn 0 dac_unit
vsense111 drive top111 0
xunit111 top111 vdd vrefp vrefn 0 dac_unit
vsense112 drive top112 0
xunit112 top112 vdd vrefp vrefn 0 dac_unit
vsense113 drive top113 0
xunit113 top113 vdd vrefp vrefn 0 dac_unit
vsense114 drive top114 0
xunit114 top114 vdd vrefp vrefn 0 dac_unit
vsense115 drive top115 0
xunit115 top115 vdd vrefp vrefn 0 dac_unit
vsense116 drive top116 0
xunit116 top116 vdd vrefp vrefn 0 dac_unit
vsense117 drive top117 0
xunit117 top117 vdd vrefp vrefn 0 dac_unit
vsense118 drive top118 0
xunit118 top118 vdd vrefp vrefn 0 dac_unit
vsense119 drive top119 0
xunit119 top119 vdd vrefp vrefn 0 dac_unit
vsense120 drive top120 0
xunit120 top120 vdd vrefp vrefn 0 dac_unit
vsense121 drive top121 0
xunit121 top121 vdd vrefp vrefn 0 dac_unit
vsense122 drive top122 0
xunit122 top122 vdd vrefp vrefn 0 dac_unit
vsense123 drive top123 0
xunit123 top123 vdd vrefp vrefn 0 dac_unit
vsense124 drive top124 0
xunit124 top124 vdd vrefp vrefn 0 dac_unit
vsense125 drive top125 0
xunit125 top125 vdd vrefp vrefn 0 dac_unit
vsense126 drive top126 0
xunit126 top126 vdd vrefp vrefn 0 dac_unit
vsense127 drive top127 0
xunit127 top127 vdd vrefp vrefn 0 dac_unit

.control
set num_threads=1
save all
ac lin 1 1meg 1meg

* each unit's capacitance from its current and the voltage across it
let cap = vector(128)
let cap[0] = mag(i(vsense0)) / (2 * pi * 1e6 * mag(v(top0) - v(xunit0.bottom)))
let cap[1] = mag(i(vsense1)) / (2 * pi * 1e6 * mag(v(top1) - v(xunit1.bottom)))
let cap[2] = mag(i(vsense2)) / (2 * pi * 1e6 * mag(v(top2) - v(xunit2.bottom)))
let cap[3] = mag(i(vsense3)) / (2 * pi * 1e6 * mag(v(top3) - v(xunit3.bottom)))
let cap[4] = mag(i(vsense4)) / (2 * pi * 1e6 * mag(v(top4) - v(xunit4.bottom)))
let cap[5] = mag(i(vsense5)) / (2 * pi * 1e6 * mag(v(top5) - v(xunit5.bottom)))
let cap[6] = mag(i(vsense6)) / (2 * pi * 1e6 * mag(v(top6) - v(xunit6.bottom)))
let cap[7] = mag(i(vsense7)) / (2 * pi * 1e6 * mag(v(top7) - v(xunit7.bottom)))
let cap[8] = mag(i(vsense8)) / (2 * pi * 1e6 * mag(v(top8) - v(xunit8.bottom)))
let cap[9] = mag(i(vsense9)) / (2 * pi * 1e6 * mag(v(top9) - v(xunit9.bottom)))
let cap[10] = mag(i(vsense10)) / (2 * pi * 1e6 * mag(v(top10) - v(xunit10.bottom)))
let cap[11] = mag(i(vsense11)) / (2 * pi * 1e6 * mag(v(top11) - v(xunit11.bottom)))
let cap[12] = mag(i(vsense12)) / (2 * pi * 1e6 * mag(v(top12) - v(xunit12.bottom)))
let cap[13] = mag(i(vsense13)) / (2 * pi * 1e6 * mag(v(top13) - v(xunit13.bottom)))
let cap[14] = mag(i(vsense14)) / (2 * pi * 1e6 * mag(v(top14) - v(xunit14.bottom)))
let cap[15] = mag(i(vsense15)) / (2 * pi * 1e6 * mag(v(top15) - v(xunit15.bottom)))
let cap[16] = mag(i(vsense16)) / (2 * pi * 1e6 * mag(v(top16) - v(xunit16.bottom)))
let cap[17] = mag(i(vsense17)) / (2 * pi * 1e6 * mag(v(top17) - v(xunit17.bottom)))
let cap[18] = mag(i(vsense18)) / (2 * pi * 1e6 * mag(v(top18) - v(xunit18.bottom)))
let cap[19] = mag(i(vsense19)) / (2 * pi * 1e6 * mag(v(top19) - v(xunit19.bottom)))
let cap[20] = mag(i(vsense20)) / (2 * pi * 1e6 * mag(v(top20) - v(xunit20.bottom)))
let cap[21] = mag(i(vsense21)) / (2 * pi * 1e6 * mag(v(top21) - v(xunit21.bottom)))
let cap[22] = mag(i(vsense22)) / (2 * pi * 1e6 * mag(v(top22) - v(xunit22.bottom)))
let cap[23] = mag(i(vsense23)) / (2 * pi * 1e6 * mag(v(top23) - v(xunit23.bottom)))
let cap[24] = mag(i(vsense24)) / (2 * pi * 1e6 * mag(v(top24) - v(xunit24.bottom)))
let cap[25] = mag(i(vsense25)) / (2 * pi * 1e6 * mag(v(top25) - v(xunit25.bottom)))
let cap[26] = mag(i(vsense26)) / (2 * pi * 1e6 * mag(v(top26) - v(xunit26.bottom)))
let cap[27] = mag(i(vsense27)) / (2 * pi * 1e6 * mag(v(top27) - v(xunit27.bottom)))
let cap[28] = mag(i(vsense28)) / (2 * pi * 1e6 * mag(v(top28) - v(xunit28.bottom)))
let cap[29] = mag(i(vsense29)) / (2 * pi * 1e6 * mag(v(top29) - v(xunit29.bottom)))
let cap[30] = mag(i(vsense30)) / (2 * pi * 1e6 * mag(v(top30) - v(xunit30.bottom)))
let cap[31] = mag(i(vsense31)) / (2 * pi * 1e6 * mag(v(top31) - v(xunit31.bottom)))
let cap[32] = mag(i(vsense32)) / (2 * pi * 1e6 * mag(v(top32) - v(xunit32.bottom)))
let cap[33] = mag(i(vsense33)) / (2 * pi * 1e6 * mag(v(top33) - v(xunit33.bottom)))
let cap[34] = mag(i(vsense34)) / (2 * pi * 1e6 * mag(v(top34) - v(xunit34.bottom)))
let cap[35] = mag(i(vsense35)) / (2 * pi * 1e6 * mag(v(top35) - v(xunit35.bottom)))
let cap[36] = mag(i(vsense36)) / (2 * pi * 1e6 * mag(v(top36) - v(xunit36.bottom)))
let cap[37] = mag(i(vsense37)) / (2 * pi * 1e6 * mag(v(top37) - v(xunit37.bottom)))
let cap[38] = mag(i(vsense38)) / (2 * pi * 1e6 * mag(v(top38) - v(xunit38.bottom)))
let cap[39] = mag(i(vsense39)) / (2 * pi * 1e6 * mag(v(top39) - v(xunit39.bottom)))
let cap[40] = mag(i(vsense40)) / (2 * pi * 1e6 * mag(v(top40) - v(xunit40.bottom)))
let cap[41] = mag(i(vsense41)) / (2 * pi * 1e6 * mag(v(top41) - v(xunit41.bottom)))
let cap[42] = mag(i(vsense42)) / (2 * pi * 1e6 * mag(v(top42) - v(xunit42.bottom)))
let cap[43] = mag(i(vsense43)) / (2 * pi * 1e6 * mag(v(top43) - v(xunit43.bottom)))
let cap[44] = mag(i(vsense44)) / (2 * pi * 1e6 * mag(v(top44) - v(xunit44.bottom)))
let cap[45] = mag(i(vsense45)) / (2 * pi * 1e6 * mag(v(top45) - v(xunit45.bottom)))
let cap[46] = mag(i(vsense46)) / (2 * pi * 1e6 * mag(v(top46) - v(xunit46.bottom)))
let cap[47] = mag(i(vsense47)) / (2 * pi * 1e6 * mag(v(top47) - v(xunit47.bottom)))
let cap[48] = mag(i(vsense48)) / (2 * pi * 1e6 * mag(v(top48) - v(xunit48.bottom)))
let cap[49] = mag(i(vsense49)) / (2 * pi * 1e6 * mag(v(top49) - v(xunit49.bottom)))
let cap[50] = mag(i(vsense50)) / (2 * pi * 1e6 * mag(v(top50) - v(xunit50.bottom)))
let cap[51] = mag(i(vsense51)) / (2 * pi * 1e6 * mag(v(top51) - v(xunit51.bottom)))
let cap[52] = mag(i(vsense52)) / (2 * pi * 1e6 * mag(v(top52) - v(xunit52.bottom)))
let cap[53] = mag(i(vsense53)) / (2 * pi * 1e6 * mag(v(top53) - v(xunit53.bottom)))
let cap[54] = mag(i(vsense54)) / (2 * pi * 1e6 * mag(v(top54) - v(xunit54.bottom)))
let cap[55] = mag(i(vsense55)) / (2 * pi * 1e6 * mag(v(top55) - v(xunit55.bottom)))
let cap[56] = mag(i(vsense56)) / (2 * pi * 1e6 * mag(v(top56) - v(xunit56.bottom)))
let cap[57] = mag(i(vsense57)) / (2 * pi * 1e6 * mag(v(top57) - v(xunit57.bottom)))
let cap[58] = mag(i(vsense58)) / (2 * pi * 1e6 * mag(v(top58) - v(xunit58.bottom)))
let cap[59] = mag(i(vsense59)) / (2 * pi * 1e6 * mag(v(top59) - v(xunit59.bottom)))
let cap[60] = mag(i(vsense60)) / (2 * pi * 1e6 * mag(v(top60) - v(xunit60.bottom)))
let cap[61] = mag(i(vsense61)) / (2 * pi * 1e6 * mag(v(top61) - v(xunit61.bottom)))
let cap[62] = mag(i(vsense62)) / (2 * pi * 1e6 * mag(v(top62) - v(xunit62.bottom)))
let cap[63] = mag(i(vsense63)) / (2 * pi * 1e6 * mag(v(top63) - v(xunit63.bottom)))
let cap[64] = mag(i(vsense64)) / (2 * pi * 1e6 * mag(v(top64) - v(xunit64.bottom)))
let cap[65] = mag(i(vsense65)) / (2 * pi * 1e6 * mag(v(top65) - v(xunit65.bottom)))
let cap[66] = mag(i(vsense66)) / (2 * pi * 1e6 * mag(v(top66) - v(xunit66.bottom)))
let cap[67] = mag(i(vsense67)) / (2 * pi * 1e6 * mag(v(top67) - v(xunit67.bottom)))
let cap[68] = mag(i(vsense68)) / (2 * pi * 1e6 * mag(v(top68) - v(xunit68.bottom)))
let cap[69] = mag(i(vsense69)) / (2 * pi * 1e6 * mag(v(top69) - v(xunit69.bottom)))
let cap[70] = mag(i(vsense70)) / (2 * pi * 1e6 * mag(v(top70) - v(xunit70.bottom)))
let cap[71] = mag(i(vsense71)) / (2 * pi * 1e6 * mag(v(top71) - v(xunit71.bottom)))
let cap[72] = mag(i(vsense72)) / (2 * pi * 1e6 * mag(v(top72) - v(xunit72.bottom)))
let cap[73] = mag(i(vsense73)) / (2 * pi * 1e6 * mag(v(top73) - v(xunit73.bottom)))
let cap[74] = mag(i(vsense74)) / (2 * pi * 1e6 * mag(v(top74) - v(xunit74.bottom)))
let cap[75] = mag(i(vsense75)) / (2 * pi * 1e6 * mag(v(top75) - v(xunit75.bottom)))
let cap[76] = mag(i(vsense76)) / (2 * pi * 1e6 * mag(v(top76) - v(xunit76.bottom)))
let cap[77] = mag(i(vsense77)) / (2 * pi * 1e6 * mag(v(top77) - v(xunit77.bottom)))
let cap[78] = mag(i(vsense78)) / (2 * pi * 1e6 * mag(v(top78) - v(xunit78.bottom)))
let cap[79] = mag(i(vsense79)) / (2 * pi * 1e6 * mag(v(top79) - v(xunit79.bottom)))
let cap[80] = mag(i(vsense80)) / (2 * pi * 1e6 * mag(v(top80) - v(xunit80.bottom)))
let cap[81] = mag(i(vsense81)) / (2 * pi * 1e6 * mag(v(top81) - v(xunit81.bottom)))
let cap[82] = mag(i(vsense82)) / (2 * pi * 1e6 * mag(v(top82) - v(xunit82.bottom)))
let cap[83] = mag(i(vsense83)) / (2 * pi * 1e6 * mag(v(top83) - v(xunit83.bottom)))
let cap[84] = mag(i(vsense84)) / (2 * pi * 1e6 * mag(v(top84) - v(xunit84.bottom)))
let cap[85] = mag(i(vsense85)) / (2 * pi * 1e6 * mag(v(top85) - v(xunit85.bottom)))
let cap[86] = mag(i(vsense86)) / (2 * pi * 1e6 * mag(v(top86) - v(xunit86.bottom)))
let cap[87] = mag(i(vsense87)) / (2 * pi * 1e6 * mag(v(top87) - v(xunit87.bottom)))
let cap[88] = mag(i(vsense88)) / (2 * pi * 1e6 * mag(v(top88) - v(xunit88.bottom)))
let cap[89] = mag(i(vsense89)) / (2 * pi * 1e6 * mag(v(top89) - v(xunit89.bottom)))
let cap[90] = mag(i(vsense90)) / (2 * pi * 1e6 * mag(v(top90) - v(xunit90.bottom)))
let cap[91] = mag(i(vsense91)) / (2 * pi * 1e6 * mag(v(top91) - v(xunit91.bottom)))
let cap[92] = mag(i(vsense92)) / (2 * pi * 1e6 * mag(v(top92) - v(xunit92.bottom)))
let cap[93] = mag(i(vsense93)) / (2 * pi * 1e6 * mag(v(top93) - v(xunit93.bottom)))
let cap[94] = mag(i(vsense94)) / (2 * pi * 1e6 * mag(v(top94) - v(xunit94.bottom)))
let cap[95] = mag(i(vsense95)) / (2 * pi * 1e6 * mag(v(top95) - v(xunit95.bottom)))
let cap[96] = mag(i(vsense96)) / (2 * pi * 1e6 * mag(v(top96) - v(xunit96.bottom)))
let cap[97] = mag(i(vsense97)) / (2 * pi * 1e6 * mag(v(top97) - v(xunit97.bottom)))
let cap[98] = mag(i(vsense98)) / (2 * pi * 1e6 * mag(v(top98) - v(xunit98.bottom)))
let cap[99] = mag(i(vsense99)) / (2 * pi * 1e6 * mag(v(top99) - v(xunit99.bottom)))
let cap[100] = mag(i(vsense100)) / (2 * pi * 1e6 * mag(v(top100) - v(xunit100.bottom)))
let cap[101] = mag(i(vsense101)) / (2 * pi * 1e6 * mag(v(top101) - v(xunit101.bottom)))
let cap[102] = mag(i(vsense102)) / (2 * pi * 1e6 * mag(v(top102) - v(xunit102.bottom)))
let cap[103] = mag(i(vsense103)) / (2 * pi * 1e6 * mag(v(top103) - v(xunit103.bottom)))
let cap[104] = mag(i(vsense104)) / (2 * pi * 1e6 * mag(v(top104) - v(xunit104.bottom)))
let cap[105] = mag(i(vsense105)) / (2 * pi * 1e6 * mag(v(top105) - v(xunit105.bottom)))
let cap[106] = mag(i(vsense106)) / (2 * pi * 1e6 * mag(v(top106) - v(xunit106.bottom)))
let cap[107] = mag(i(vsense107)) / (2 * pi * 1e6 * mag(v(top107) - v(xunit107.bottom)))
let cap[108] = mag(i(vsense108)) / (2 * pi * 1e6 * mag(v(top108) - v(xunit108.bottom)))
let cap[109] = mag(i(vsense109)) / (2 * pi * 1e6 * mag(v(top109) - v(xunit109.bottom)))
let cap[110] = mag(i(vsense110)) / (2 * pi * 1e6 * mag(v(top110) - v(xunit110.bottom)))
let cap[111] = mag(i(vsense111)) / (2 * pi * 1e6 * mag(v(top111) - v(xunit111.bottom)))
let cap[112] = mag(i(vsense112)) / (2 * pi * 1e6 * mag(v(top112) - v(xunit112.bottom)))
let cap[113] = mag(i(vsense113)) / (2 * pi * 1e6 * mag(v(top113) - v(xunit113.bottom)))
let cap[114] = mag(i(vsense114)) / (2 * pi * 1e6 * mag(v(top114) - v(xunit114.bottom)))
let cap[115] = mag(i(vsense115)) / (2 * pi * 1e6 * mag(v(top115) - v(xunit115.bottom)))
let cap[116] = mag(i(vsense116)) / (2 * pi * 1e6 * mag(v(top116) - v(xunit116.bottom)))
let cap[117] = mag(i(vsense117)) / (2 * pi * 1e6 * mag(v(top117) - v(xunit117.bottom)))
let cap[118] = mag(i(vsense118)) / (2 * pi * 1e6 * mag(v(top118) - v(xunit118.bottom)))
let cap[119] = mag(i(vsense119)) / (2 * pi * 1e6 * mag(v(top119) - v(xunit119.bottom)))
let cap[120] = mag(i(vsense120)) / (2 * pi * 1e6 * mag(v(top120) - v(xunit120.bottom)))
let cap[121] = mag(i(vsense121)) / (2 * pi * 1e6 * mag(v(top121) - v(xunit121.bottom)))
let cap[122] = mag(i(vsense122)) / (2 * pi * 1e6 * mag(v(top122) - v(xunit122.bottom)))
let cap[123] = mag(i(vsense123)) / (2 * pi * 1e6 * mag(v(top123) - v(xunit123.bottom)))
let cap[124] = mag(i(vsense124)) / (2 * pi * 1e6 * mag(v(top124) - v(xunit124.bottom)))
let cap[125] = mag(i(vsense125)) / (2 * pi * 1e6 * mag(v(top125) - v(xunit125.bottom)))
let cap[126] = mag(i(vsense126)) / (2 * pi * 1e6 * mag(v(top126) - v(xunit126.bottom)))
let cap[127] = mag(i(vsense127)) / (2 * pi * 1e6 * mag(v(top127) - v(xunit127.bottom)))

* the mean and the sample standard deviation, in percent of the mean
let mean_c = mean(cap)
let deviation = cap - mean_c
let sigma_c = sqrt(mean(deviation * deviation) * 128 / 127)
if mean_c > 1e-15
  let mean_ff = mean_c * 1e15
  let sigma_pct = 100 * sigma_c / mean_c
  let units = 128
  print mean_ff sigma_pct units
else
  echo "error: no unit capacitance"
  quit 1
end

* report the simulator's own time
rusage all
.endc
.end
