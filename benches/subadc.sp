Sub-ADC thresholds in both modes, reference settling after a mode change, supply current
.param vdd=1.2
.options num_threads=1
.include $ROOT/spice/subadc.sp

* supply and references
Vdd vdd 0 {vdd}
Vss vss 0 0
Vrefp refps 0 0.85
Vrefn refns 0 0.35
Rrefp refps vrefp 10
Rrefn refns vrefn 10

* strobe rises every 100 ns and stays high for the 50 ns of p2
Vstrobe strobes 0 PULSE(0 {vdd} 50n 200p 200p 49.6n 100n)
Rstrobe strobes strobe 50

* plain mode first, shifted from the reset phase before strobe 98
Vmode modes 0 PWL(0 0 9801n 0 9801.2n {vdd})
Vmodeb modebs 0 PWL(0 {vdd} 9801n {vdd} 9801.2n 0)
Rmode modes mode_q 50
Rmodeb modebs mode_qb 50

* input: -0.5 V, sixteen 8 mV steps from 60 mV below to 60 mV above each threshold, +0.5 V, in each mode
Vinp inps 0 PWL(
+ 0n 0.35000 110n 0.35000 110.2n 0.41375 210n 0.41375
+ 210.2n 0.41775 310n 0.41775 310.2n 0.42175 410n 0.42175
+ 410.2n 0.42575 510n 0.42575 510.2n 0.42975 610n 0.42975
+ 610.2n 0.43375 710n 0.43375 710.2n 0.43775 810n 0.43775
+ 810.2n 0.44175 910n 0.44175 910.2n 0.44575 1010n 0.44575
+ 1010.2n 0.44975 1110n 0.44975 1110.2n 0.45375 1210n 0.45375
+ 1210.2n 0.45775 1310n 0.45775 1310.2n 0.46175 1410n 0.46175
+ 1410.2n 0.46575 1510n 0.46575 1510.2n 0.46975 1610n 0.46975
+ 1610.2n 0.47375 1710n 0.47375 1710.2n 0.47625 1810n 0.47625
+ 1810.2n 0.48025 1910n 0.48025 1910.2n 0.48425 2010n 0.48425
+ 2010.2n 0.48825 2110n 0.48825 2110.2n 0.49225 2210n 0.49225
+ 2210.2n 0.49625 2310n 0.49625 2310.2n 0.50025 2410n 0.50025
+ 2410.2n 0.50425 2510n 0.50425 2510.2n 0.50825 2610n 0.50825
+ 2610.2n 0.51225 2710n 0.51225 2710.2n 0.51625 2810n 0.51625
+ 2810.2n 0.52025 2910n 0.52025 2910.2n 0.52425 3010n 0.52425
+ 3010.2n 0.52825 3110n 0.52825 3110.2n 0.53225 3210n 0.53225
+ 3210.2n 0.53625 3310n 0.53625 3310.2n 0.53875 3410n 0.53875
+ 3410.2n 0.54275 3510n 0.54275 3510.2n 0.54675 3610n 0.54675
+ 3610.2n 0.55075 3710n 0.55075 3710.2n 0.55475 3810n 0.55475
+ 3810.2n 0.55875 3910n 0.55875 3910.2n 0.56275 4010n 0.56275
+ 4010.2n 0.56675 4110n 0.56675 4110.2n 0.57075 4210n 0.57075
+ 4210.2n 0.57475 4310n 0.57475 4310.2n 0.57875 4410n 0.57875
+ 4410.2n 0.58275 4510n 0.58275 4510.2n 0.58675 4610n 0.58675
+ 4610.2n 0.59075 4710n 0.59075 4710.2n 0.59475 4810n 0.59475
+ 4810.2n 0.59875 4910n 0.59875 4910.2n 0.60125 5010n 0.60125
+ 5010.2n 0.60525 5110n 0.60525 5110.2n 0.60925 5210n 0.60925
+ 5210.2n 0.61325 5310n 0.61325 5310.2n 0.61725 5410n 0.61725
+ 5410.2n 0.62125 5510n 0.62125 5510.2n 0.62525 5610n 0.62525
+ 5610.2n 0.62925 5710n 0.62925 5710.2n 0.63325 5810n 0.63325
+ 5810.2n 0.63725 5910n 0.63725 5910.2n 0.64125 6010n 0.64125
+ 6010.2n 0.64525 6110n 0.64525 6110.2n 0.64925 6210n 0.64925
+ 6210.2n 0.65325 6310n 0.65325 6310.2n 0.65725 6410n 0.65725
+ 6410.2n 0.66125 6510n 0.66125 6510.2n 0.66375 6610n 0.66375
+ 6610.2n 0.66775 6710n 0.66775 6710.2n 0.67175 6810n 0.67175
+ 6810.2n 0.67575 6910n 0.67575 6910.2n 0.67975 7010n 0.67975
+ 7010.2n 0.68375 7110n 0.68375 7110.2n 0.68775 7210n 0.68775
+ 7210.2n 0.69175 7310n 0.69175 7310.2n 0.69575 7410n 0.69575
+ 7410.2n 0.69975 7510n 0.69975 7510.2n 0.70375 7610n 0.70375
+ 7610.2n 0.70775 7710n 0.70775 7710.2n 0.71175 7810n 0.71175
+ 7810.2n 0.71575 7910n 0.71575 7910.2n 0.71975 8010n 0.71975
+ 8010.2n 0.72375 8110n 0.72375 8110.2n 0.72625 8210n 0.72625
+ 8210.2n 0.73025 8310n 0.73025 8310.2n 0.73425 8410n 0.73425
+ 8410.2n 0.73825 8510n 0.73825 8510.2n 0.74225 8610n 0.74225
+ 8610.2n 0.74625 8710n 0.74625 8710.2n 0.75025 8810n 0.75025
+ 8810.2n 0.75425 8910n 0.75425 8910.2n 0.75825 9010n 0.75825
+ 9010.2n 0.76225 9110n 0.76225 9110.2n 0.76625 9210n 0.76625
+ 9210.2n 0.77025 9310n 0.77025 9310.2n 0.77425 9410n 0.77425
+ 9410.2n 0.77825 9510n 0.77825 9510.2n 0.78225 9610n 0.78225
+ 9610.2n 0.78625 9710n 0.78625 9710.2n 0.85000 9810n 0.85000
+ 9810.2n 0.35000 9910n 0.35000 9910.2n 0.44500 10010n 0.44500
+ 10010n 0.44900 10110n 0.44900 10110n 0.45300 10210n 0.45300
+ 10210n 0.45700 10310n 0.45700 10310n 0.46100 10410n 0.46100
+ 10410n 0.46500 10510n 0.46500 10510n 0.46900 10610n 0.46900
+ 10610n 0.47300 10710n 0.47300 10710n 0.47700 10810n 0.47700
+ 10810n 0.48100 10910n 0.48100 10910n 0.48500 11010n 0.48500
+ 11010n 0.48900 11110n 0.48900 11110n 0.49300 11210n 0.49300
+ 11210n 0.49700 11310n 0.49700 11310n 0.50100 11410n 0.50100
+ 11410n 0.50500 11510n 0.50500 11510n 0.50750 11610n 0.50750
+ 11610n 0.51150 11710n 0.51150 11710n 0.51550 11810n 0.51550
+ 11810n 0.51950 11910n 0.51950 11910n 0.52350 12010n 0.52350
+ 12010n 0.52750 12110n 0.52750 12110n 0.53150 12210n 0.53150
+ 12210n 0.53550 12310n 0.53550 12310n 0.53950 12410n 0.53950
+ 12410n 0.54350 12510n 0.54350 12510n 0.54750 12610n 0.54750
+ 12610n 0.55150 12710n 0.55150 12710n 0.55550 12810n 0.55550
+ 12810n 0.55950 12910n 0.55950 12910n 0.56350 13010n 0.56350
+ 13010n 0.56750 13110n 0.56750 13110n 0.57000 13210n 0.57000
+ 13210n 0.57400 13310n 0.57400 13310n 0.57800 13410n 0.57800
+ 13410n 0.58200 13510n 0.58200 13510n 0.58600 13610n 0.58600
+ 13610n 0.59000 13710n 0.59000 13710n 0.59400 13810n 0.59400
+ 13810n 0.59800 13910n 0.59800 13910n 0.60200 14010n 0.60200
+ 14010n 0.60600 14110n 0.60600 14110n 0.61000 14210n 0.61000
+ 14210n 0.61400 14310n 0.61400 14310n 0.61800 14410n 0.61800
+ 14410n 0.62200 14510n 0.62200 14510n 0.62600 14610n 0.62600
+ 14610n 0.63000 14710n 0.63000 14710n 0.63250 14810n 0.63250
+ 14810n 0.63650 14910n 0.63650 14910n 0.64050 15010n 0.64050
+ 15010n 0.64450 15110n 0.64450 15110n 0.64850 15210n 0.64850
+ 15210n 0.65250 15310n 0.65250 15310n 0.65650 15410n 0.65650
+ 15410n 0.66050 15510n 0.66050 15510n 0.66450 15610n 0.66450
+ 15610n 0.66850 15710n 0.66850 15710n 0.67250 15810n 0.67250
+ 15810n 0.67650 15910n 0.67650 15910n 0.68050 16010n 0.68050
+ 16010n 0.68450 16110n 0.68450 16110n 0.68850 16210n 0.68850
+ 16210n 0.69250 16310n 0.69250 16310n 0.69500 16410n 0.69500
+ 16410n 0.69900 16510n 0.69900 16510n 0.70300 16610n 0.70300
+ 16610n 0.70700 16710n 0.70700 16710n 0.71100 16810n 0.71100
+ 16810n 0.71500 16910n 0.71500 16910n 0.71900 17010n 0.71900
+ 17010n 0.72300 17110n 0.72300 17110n 0.72700 17210n 0.72700
+ 17210n 0.73100 17310n 0.73100 17310n 0.73500 17410n 0.73500
+ 17410n 0.73900 17510n 0.73900 17510n 0.74300 17610n 0.74300
+ 17610n 0.74700 17710n 0.74700 17710n 0.75100 17810n 0.75100
+ 17810n 0.75500 17910n 0.75500 17910n 0.75750 18010n 0.75750
+ 18010n 0.76150 18110n 0.76150 18110n 0.76550 18210n 0.76550
+ 18210n 0.76950 18310n 0.76950 18310n 0.77350 18410n 0.77350
+ 18410n 0.77750 18510n 0.77750 18510n 0.78150 18610n 0.78150
+ 18610n 0.78550 18710n 0.78550 18710n 0.78950 18810n 0.78950
+ 18810n 0.79350 18910n 0.79350 18910n 0.79750 19010n 0.79750
+ 19010n 0.80150 19110n 0.80150 19110n 0.80550 19210n 0.80550
+ 19210n 0.80950 19310n 0.80950 19310n 0.81350 19410n 0.81350
+ 19410n 0.81750 19510n 0.81750 19510n 0.85000)
Vinn inns 0 PWL(
+ 0n 0.85000 110n 0.85000 110.2n 0.78625 210n 0.78625
+ 210.2n 0.78225 310n 0.78225 310.2n 0.77825 410n 0.77825
+ 410.2n 0.77425 510n 0.77425 510.2n 0.77025 610n 0.77025
+ 610.2n 0.76625 710n 0.76625 710.2n 0.76225 810n 0.76225
+ 810.2n 0.75825 910n 0.75825 910.2n 0.75425 1010n 0.75425
+ 1010.2n 0.75025 1110n 0.75025 1110.2n 0.74625 1210n 0.74625
+ 1210.2n 0.74225 1310n 0.74225 1310.2n 0.73825 1410n 0.73825
+ 1410.2n 0.73425 1510n 0.73425 1510.2n 0.73025 1610n 0.73025
+ 1610.2n 0.72625 1710n 0.72625 1710.2n 0.72375 1810n 0.72375
+ 1810.2n 0.71975 1910n 0.71975 1910.2n 0.71575 2010n 0.71575
+ 2010.2n 0.71175 2110n 0.71175 2110.2n 0.70775 2210n 0.70775
+ 2210.2n 0.70375 2310n 0.70375 2310.2n 0.69975 2410n 0.69975
+ 2410.2n 0.69575 2510n 0.69575 2510.2n 0.69175 2610n 0.69175
+ 2610.2n 0.68775 2710n 0.68775 2710.2n 0.68375 2810n 0.68375
+ 2810.2n 0.67975 2910n 0.67975 2910.2n 0.67575 3010n 0.67575
+ 3010.2n 0.67175 3110n 0.67175 3110.2n 0.66775 3210n 0.66775
+ 3210.2n 0.66375 3310n 0.66375 3310.2n 0.66125 3410n 0.66125
+ 3410.2n 0.65725 3510n 0.65725 3510.2n 0.65325 3610n 0.65325
+ 3610.2n 0.64925 3710n 0.64925 3710.2n 0.64525 3810n 0.64525
+ 3810.2n 0.64125 3910n 0.64125 3910.2n 0.63725 4010n 0.63725
+ 4010.2n 0.63325 4110n 0.63325 4110.2n 0.62925 4210n 0.62925
+ 4210.2n 0.62525 4310n 0.62525 4310.2n 0.62125 4410n 0.62125
+ 4410.2n 0.61725 4510n 0.61725 4510.2n 0.61325 4610n 0.61325
+ 4610.2n 0.60925 4710n 0.60925 4710.2n 0.60525 4810n 0.60525
+ 4810.2n 0.60125 4910n 0.60125 4910.2n 0.59875 5010n 0.59875
+ 5010.2n 0.59475 5110n 0.59475 5110.2n 0.59075 5210n 0.59075
+ 5210.2n 0.58675 5310n 0.58675 5310.2n 0.58275 5410n 0.58275
+ 5410.2n 0.57875 5510n 0.57875 5510.2n 0.57475 5610n 0.57475
+ 5610.2n 0.57075 5710n 0.57075 5710.2n 0.56675 5810n 0.56675
+ 5810.2n 0.56275 5910n 0.56275 5910.2n 0.55875 6010n 0.55875
+ 6010.2n 0.55475 6110n 0.55475 6110.2n 0.55075 6210n 0.55075
+ 6210.2n 0.54675 6310n 0.54675 6310.2n 0.54275 6410n 0.54275
+ 6410.2n 0.53875 6510n 0.53875 6510.2n 0.53625 6610n 0.53625
+ 6610.2n 0.53225 6710n 0.53225 6710.2n 0.52825 6810n 0.52825
+ 6810.2n 0.52425 6910n 0.52425 6910.2n 0.52025 7010n 0.52025
+ 7010.2n 0.51625 7110n 0.51625 7110.2n 0.51225 7210n 0.51225
+ 7210.2n 0.50825 7310n 0.50825 7310.2n 0.50425 7410n 0.50425
+ 7410.2n 0.50025 7510n 0.50025 7510.2n 0.49625 7610n 0.49625
+ 7610.2n 0.49225 7710n 0.49225 7710.2n 0.48825 7810n 0.48825
+ 7810.2n 0.48425 7910n 0.48425 7910.2n 0.48025 8010n 0.48025
+ 8010.2n 0.47625 8110n 0.47625 8110.2n 0.47375 8210n 0.47375
+ 8210.2n 0.46975 8310n 0.46975 8310.2n 0.46575 8410n 0.46575
+ 8410.2n 0.46175 8510n 0.46175 8510.2n 0.45775 8610n 0.45775
+ 8610.2n 0.45375 8710n 0.45375 8710.2n 0.44975 8810n 0.44975
+ 8810.2n 0.44575 8910n 0.44575 8910.2n 0.44175 9010n 0.44175
+ 9010.2n 0.43775 9110n 0.43775 9110.2n 0.43375 9210n 0.43375
+ 9210.2n 0.42975 9310n 0.42975 9310.2n 0.42575 9410n 0.42575
+ 9410.2n 0.42175 9510n 0.42175 9510.2n 0.41775 9610n 0.41775
+ 9610.2n 0.41375 9710n 0.41375 9710.2n 0.35000 9810n 0.35000
+ 9810.2n 0.85000 9910n 0.85000 9910.2n 0.75500 10010n 0.75500
+ 10010n 0.75100 10110n 0.75100 10110n 0.74700 10210n 0.74700
+ 10210n 0.74300 10310n 0.74300 10310n 0.73900 10410n 0.73900
+ 10410n 0.73500 10510n 0.73500 10510n 0.73100 10610n 0.73100
+ 10610n 0.72700 10710n 0.72700 10710n 0.72300 10810n 0.72300
+ 10810n 0.71900 10910n 0.71900 10910n 0.71500 11010n 0.71500
+ 11010n 0.71100 11110n 0.71100 11110n 0.70700 11210n 0.70700
+ 11210n 0.70300 11310n 0.70300 11310n 0.69900 11410n 0.69900
+ 11410n 0.69500 11510n 0.69500 11510n 0.69250 11610n 0.69250
+ 11610n 0.68850 11710n 0.68850 11710n 0.68450 11810n 0.68450
+ 11810n 0.68050 11910n 0.68050 11910n 0.67650 12010n 0.67650
+ 12010n 0.67250 12110n 0.67250 12110n 0.66850 12210n 0.66850
+ 12210n 0.66450 12310n 0.66450 12310n 0.66050 12410n 0.66050
+ 12410n 0.65650 12510n 0.65650 12510n 0.65250 12610n 0.65250
+ 12610n 0.64850 12710n 0.64850 12710n 0.64450 12810n 0.64450
+ 12810n 0.64050 12910n 0.64050 12910n 0.63650 13010n 0.63650
+ 13010n 0.63250 13110n 0.63250 13110n 0.63000 13210n 0.63000
+ 13210n 0.62600 13310n 0.62600 13310n 0.62200 13410n 0.62200
+ 13410n 0.61800 13510n 0.61800 13510n 0.61400 13610n 0.61400
+ 13610n 0.61000 13710n 0.61000 13710n 0.60600 13810n 0.60600
+ 13810n 0.60200 13910n 0.60200 13910n 0.59800 14010n 0.59800
+ 14010n 0.59400 14110n 0.59400 14110n 0.59000 14210n 0.59000
+ 14210n 0.58600 14310n 0.58600 14310n 0.58200 14410n 0.58200
+ 14410n 0.57800 14510n 0.57800 14510n 0.57400 14610n 0.57400
+ 14610n 0.57000 14710n 0.57000 14710n 0.56750 14810n 0.56750
+ 14810n 0.56350 14910n 0.56350 14910n 0.55950 15010n 0.55950
+ 15010n 0.55550 15110n 0.55550 15110n 0.55150 15210n 0.55150
+ 15210n 0.54750 15310n 0.54750 15310n 0.54350 15410n 0.54350
+ 15410n 0.53950 15510n 0.53950 15510n 0.53550 15610n 0.53550
+ 15610n 0.53150 15710n 0.53150 15710n 0.52750 15810n 0.52750
+ 15810n 0.52350 15910n 0.52350 15910n 0.51950 16010n 0.51950
+ 16010n 0.51550 16110n 0.51550 16110n 0.51150 16210n 0.51150
+ 16210n 0.50750 16310n 0.50750 16310n 0.50500 16410n 0.50500
+ 16410n 0.50100 16510n 0.50100 16510n 0.49700 16610n 0.49700
+ 16610n 0.49300 16710n 0.49300 16710n 0.48900 16810n 0.48900
+ 16810n 0.48500 16910n 0.48500 16910n 0.48100 17010n 0.48100
+ 17010n 0.47700 17110n 0.47700 17110n 0.47300 17210n 0.47300
+ 17210n 0.46900 17310n 0.46900 17310n 0.46500 17410n 0.46500
+ 17410n 0.46100 17510n 0.46100 17510n 0.45700 17610n 0.45700
+ 17610n 0.45300 17710n 0.45300 17710n 0.44900 17810n 0.44900
+ 17810n 0.44500 17910n 0.44500 17910n 0.44250 18010n 0.44250
+ 18010n 0.43850 18110n 0.43850 18110n 0.43450 18210n 0.43450
+ 18210n 0.43050 18310n 0.43050 18310n 0.42650 18410n 0.42650
+ 18410n 0.42250 18510n 0.42250 18510n 0.41850 18610n 0.41850
+ 18610n 0.41450 18710n 0.41450 18710n 0.41050 18810n 0.41050
+ 18810n 0.40650 18910n 0.40650 18910n 0.40250 19010n 0.40250
+ 19010n 0.39850 19110n 0.39850 19110n 0.39450 19210n 0.39450
+ 19210n 0.39050 19310n 0.39050 19310n 0.38650 19410n 0.38650
+ 19410n 0.38250 19510n 0.38250 19510n 0.35000)
Rinp inps inp 50
Rinn inns inn 50

* MDAC sampling network
Cloadp inp 0 700f
Cloadn inn 0 700f

* decode gate inputs
Cd1 d1 0 5f
Cd2 d2 0 5f
Cd3 d3 0 5f
Cd4 d4 0 5f
Cd5 d5 0 5f
Cd6 d6 0 5f

Xsub inp inn vrefp vrefn mode_q mode_qb strobe d1 d2 d3 d4 d5 d6 vdd vss subadc

.control
set num_threads=1
save v(d1) v(d2) v(d3) v(d4) v(d5) v(d6) v(vdd) v(vrefp) v(vrefn) i(vdd) i(vrefp)
+ v(xsub.refp1) v(xsub.refn1) v(xsub.refp2) v(xsub.refn2) v(xsub.refp3) v(xsub.refn3) v(xsub.refp4) v(xsub.refn4) v(xsub.refp5) v(xsub.refn5) v(xsub.refp6) v(xsub.refn6)
+ v(xsub.t2) v(xsub.t3) v(xsub.t4) v(xsub.t5) v(xsub.t6) v(xsub.t7) v(xsub.t8) v(xsub.t9) v(xsub.t10) v(xsub.t11) v(xsub.t12) v(xsub.t13) v(xsub.t14)
tran 1n 19650n 0 2n
linearize
let step = 1n
let period = 100n
let half = 0.5*v(vdd)[0]
let ok = 1
let points = length(i(vdd))
let supply = i(vdd)
let reference = i(vrefp)
let supply_ua = -1e6*mean(supply[100,points - 1])
let ladder_ua = -1e6*mean(reference[100,points - 1])

* Strobe n decides 50 ns + n periods in, and is read 20 ns into the reset phase after it.
* Each comparator must flip inside its own window, and be low at -0.5 V and high at +0.5 V.
let threshold_error = 0
let m = 0
foreach mname plain shifted
  let k = 0
  foreach out d1 d2 d3 d4 d5 d6
    let dv = v($out)
    let number = k + 1
    let low = 98*m
    let high = 98*m + 97
    let lowread = dv[(low*period + 120n)/step]
    let highread = dv[(high*period + 120n)/step]
    if lowread > half
      let ok = 0
    end
    if highread < half
      let ok = 0
    end

    let first = -1
    let s = 0
    repeat 16
      let n = 1 + 98*m + 16*k + s
      let read = dv[(n*period + 120n)/step]
      if first < 0
        if read > half
          let first = s
        end
      end
      let s = s + 1
    end
    if first < 1
      let ok = 0
    end
    let threshold_mv = 1000*((2*k - 5 + m)*62.5m - 0.06 + (first - 0.5)*0.008)
    set label = "{$mname}_$&number"
    echo "{$label}_mv = $&threshold_mv"
    let error = abs(threshold_mv - 1000*(2*k - 5 + m)*62.5m)
    if error > threshold_error
      let threshold_error = error
    end
    let k = k + 1
  end
  let m = m + 1
end

* each reference against its tap, just before the first strobe in the shifted mode
let at = 9849n/step
let worst = 0
let error = abs(v(xsub.refp1)[at] - v(xsub.t4)[at])
if error > worst
  let worst = error
end
let error = abs(v(xsub.refn1)[at] - v(xsub.t12)[at])
if error > worst
  let worst = error
end
let error = abs(v(xsub.refp2)[at] - v(xsub.t6)[at])
if error > worst
  let worst = error
end
let error = abs(v(xsub.refn2)[at] - v(xsub.t10)[at])
if error > worst
  let worst = error
end
let error = abs(v(xsub.refp3)[at] - v(xsub.t8)[at])
if error > worst
  let worst = error
end
let error = abs(v(xsub.refn3)[at] - v(xsub.t8)[at])
if error > worst
  let worst = error
end
let error = abs(v(xsub.refp4)[at] - v(xsub.t10)[at])
if error > worst
  let worst = error
end
let error = abs(v(xsub.refn4)[at] - v(xsub.t6)[at])
if error > worst
  let worst = error
end
let error = abs(v(xsub.refp5)[at] - v(xsub.t12)[at])
if error > worst
  let worst = error
end
let error = abs(v(xsub.refn5)[at] - v(xsub.t4)[at])
if error > worst
  let worst = error
end
let error = abs(v(xsub.refp6)[at] - v(xsub.t14)[at])
if error > worst
  let worst = error
end
let error = abs(v(xsub.refn6)[at] - v(xsub.t2)[at])
if error > worst
  let worst = error
end
let mode_settle_mv = 1000*worst

* taps and references against the ideal ladder just before the last strobe
let at = 19549n/step
let worst = 0
let lsb = (v(vrefp)[at] - v(vrefn)[at])/16
let error = abs(v(xsub.t2)[at] - v(vrefn)[at] - 2*lsb)
if error > worst
  let worst = error
end
let error = abs(v(xsub.t3)[at] - v(vrefn)[at] - 3*lsb)
if error > worst
  let worst = error
end
let error = abs(v(xsub.t4)[at] - v(vrefn)[at] - 4*lsb)
if error > worst
  let worst = error
end
let error = abs(v(xsub.t5)[at] - v(vrefn)[at] - 5*lsb)
if error > worst
  let worst = error
end
let error = abs(v(xsub.t6)[at] - v(vrefn)[at] - 6*lsb)
if error > worst
  let worst = error
end
let error = abs(v(xsub.t7)[at] - v(vrefn)[at] - 7*lsb)
if error > worst
  let worst = error
end
let error = abs(v(xsub.t8)[at] - v(vrefn)[at] - 8*lsb)
if error > worst
  let worst = error
end
let error = abs(v(xsub.t9)[at] - v(vrefn)[at] - 9*lsb)
if error > worst
  let worst = error
end
let error = abs(v(xsub.t10)[at] - v(vrefn)[at] - 10*lsb)
if error > worst
  let worst = error
end
let error = abs(v(xsub.t11)[at] - v(vrefn)[at] - 11*lsb)
if error > worst
  let worst = error
end
let error = abs(v(xsub.t12)[at] - v(vrefn)[at] - 12*lsb)
if error > worst
  let worst = error
end
let error = abs(v(xsub.t13)[at] - v(vrefn)[at] - 13*lsb)
if error > worst
  let worst = error
end
let error = abs(v(xsub.t14)[at] - v(vrefn)[at] - 14*lsb)
if error > worst
  let worst = error
end
let tap_error_mv = 1000*worst
let at = 19549n/step
let worst = 0
let lsb = (v(vrefp)[at] - v(vrefn)[at])/16
let error = abs(v(xsub.refp1)[at] - v(vrefn)[at] - 4*lsb)
if error > worst
  let worst = error
end
let error = abs(v(xsub.refn1)[at] - v(vrefn)[at] - 12*lsb)
if error > worst
  let worst = error
end
let error = abs(v(xsub.refp2)[at] - v(vrefn)[at] - 6*lsb)
if error > worst
  let worst = error
end
let error = abs(v(xsub.refn2)[at] - v(vrefn)[at] - 10*lsb)
if error > worst
  let worst = error
end
let error = abs(v(xsub.refp3)[at] - v(vrefn)[at] - 8*lsb)
if error > worst
  let worst = error
end
let error = abs(v(xsub.refn3)[at] - v(vrefn)[at] - 8*lsb)
if error > worst
  let worst = error
end
let error = abs(v(xsub.refp4)[at] - v(vrefn)[at] - 10*lsb)
if error > worst
  let worst = error
end
let error = abs(v(xsub.refn4)[at] - v(vrefn)[at] - 6*lsb)
if error > worst
  let worst = error
end
let error = abs(v(xsub.refp5)[at] - v(vrefn)[at] - 12*lsb)
if error > worst
  let worst = error
end
let error = abs(v(xsub.refn5)[at] - v(vrefn)[at] - 4*lsb)
if error > worst
  let worst = error
end
let error = abs(v(xsub.refp6)[at] - v(vrefn)[at] - 14*lsb)
if error > worst
  let worst = error
end
let error = abs(v(xsub.refn6)[at] - v(vrefn)[at] - 2*lsb)
if error > worst
  let worst = error
end
let ref_error_mv = 1000*worst

if ok > 0
  let threshold_error_mv = threshold_error
  print supply_ua ladder_ua mode_settle_mv tap_error_mv ref_error_mv threshold_error_mv
else
  echo "subadc: a comparator flipped outside its window, or the ends of the range were wrong"
end
.endc
.end
