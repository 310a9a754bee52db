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

* input: -0.5 V, sixteen 4 mV steps from 30 mV below to 30 mV above each threshold, +0.5 V, in each mode
Vinp inps 0 PWL(
+ 0n 0.35000 110n 0.35000 110.2n 0.42875 210n 0.42875
+ 210.2n 0.43075 310n 0.43075 310.2n 0.43275 410n 0.43275
+ 410.2n 0.43475 510n 0.43475 510.2n 0.43675 610n 0.43675
+ 610.2n 0.43875 710n 0.43875 710.2n 0.44075 810n 0.44075
+ 810.2n 0.44275 910n 0.44275 910.2n 0.44475 1010n 0.44475
+ 1010.2n 0.44675 1110n 0.44675 1110.2n 0.44875 1210n 0.44875
+ 1210.2n 0.45075 1310n 0.45075 1310.2n 0.45275 1410n 0.45275
+ 1410.2n 0.45475 1510n 0.45475 1510.2n 0.45675 1610n 0.45675
+ 1610.2n 0.45875 1710n 0.45875 1710.2n 0.49125 1810n 0.49125
+ 1810.2n 0.49325 1910n 0.49325 1910.2n 0.49525 2010n 0.49525
+ 2010.2n 0.49725 2110n 0.49725 2110.2n 0.49925 2210n 0.49925
+ 2210.2n 0.50125 2310n 0.50125 2310.2n 0.50325 2410n 0.50325
+ 2410.2n 0.50525 2510n 0.50525 2510.2n 0.50725 2610n 0.50725
+ 2610.2n 0.50925 2710n 0.50925 2710.2n 0.51125 2810n 0.51125
+ 2810.2n 0.51325 2910n 0.51325 2910.2n 0.51525 3010n 0.51525
+ 3010.2n 0.51725 3110n 0.51725 3110.2n 0.51925 3210n 0.51925
+ 3210.2n 0.52125 3310n 0.52125 3310.2n 0.55375 3410n 0.55375
+ 3410.2n 0.55575 3510n 0.55575 3510.2n 0.55775 3610n 0.55775
+ 3610.2n 0.55975 3710n 0.55975 3710.2n 0.56175 3810n 0.56175
+ 3810.2n 0.56375 3910n 0.56375 3910.2n 0.56575 4010n 0.56575
+ 4010.2n 0.56775 4110n 0.56775 4110.2n 0.56975 4210n 0.56975
+ 4210.2n 0.57175 4310n 0.57175 4310.2n 0.57375 4410n 0.57375
+ 4410.2n 0.57575 4510n 0.57575 4510.2n 0.57775 4610n 0.57775
+ 4610.2n 0.57975 4710n 0.57975 4710.2n 0.58175 4810n 0.58175
+ 4810.2n 0.58375 4910n 0.58375 4910.2n 0.61625 5010n 0.61625
+ 5010.2n 0.61825 5110n 0.61825 5110.2n 0.62025 5210n 0.62025
+ 5210.2n 0.62225 5310n 0.62225 5310.2n 0.62425 5410n 0.62425
+ 5410.2n 0.62625 5510n 0.62625 5510.2n 0.62825 5610n 0.62825
+ 5610.2n 0.63025 5710n 0.63025 5710.2n 0.63225 5810n 0.63225
+ 5810.2n 0.63425 5910n 0.63425 5910.2n 0.63625 6010n 0.63625
+ 6010.2n 0.63825 6110n 0.63825 6110.2n 0.64025 6210n 0.64025
+ 6210.2n 0.64225 6310n 0.64225 6310.2n 0.64425 6410n 0.64425
+ 6410.2n 0.64625 6510n 0.64625 6510.2n 0.67875 6610n 0.67875
+ 6610.2n 0.68075 6710n 0.68075 6710.2n 0.68275 6810n 0.68275
+ 6810.2n 0.68475 6910n 0.68475 6910.2n 0.68675 7010n 0.68675
+ 7010.2n 0.68875 7110n 0.68875 7110.2n 0.69075 7210n 0.69075
+ 7210.2n 0.69275 7310n 0.69275 7310.2n 0.69475 7410n 0.69475
+ 7410.2n 0.69675 7510n 0.69675 7510.2n 0.69875 7610n 0.69875
+ 7610.2n 0.70075 7710n 0.70075 7710.2n 0.70275 7810n 0.70275
+ 7810.2n 0.70475 7910n 0.70475 7910.2n 0.70675 8010n 0.70675
+ 8010.2n 0.70875 8110n 0.70875 8110.2n 0.74125 8210n 0.74125
+ 8210.2n 0.74325 8310n 0.74325 8310.2n 0.74525 8410n 0.74525
+ 8410.2n 0.74725 8510n 0.74725 8510.2n 0.74925 8610n 0.74925
+ 8610.2n 0.75125 8710n 0.75125 8710.2n 0.75325 8810n 0.75325
+ 8810.2n 0.75525 8910n 0.75525 8910.2n 0.75725 9010n 0.75725
+ 9010.2n 0.75925 9110n 0.75925 9110.2n 0.76125 9210n 0.76125
+ 9210.2n 0.76325 9310n 0.76325 9310.2n 0.76525 9410n 0.76525
+ 9410.2n 0.76725 9510n 0.76725 9510.2n 0.76925 9610n 0.76925
+ 9610.2n 0.77125 9710n 0.77125 9710.2n 0.85000 9810n 0.85000
+ 9810.2n 0.35000 9910n 0.35000 9910.2n 0.46000 10010n 0.46000
+ 10010n 0.46200 10110n 0.46200 10110n 0.46400 10210n 0.46400
+ 10210n 0.46600 10310n 0.46600 10310n 0.46800 10410n 0.46800
+ 10410n 0.47000 10510n 0.47000 10510n 0.47200 10610n 0.47200
+ 10610n 0.47400 10710n 0.47400 10710n 0.47600 10810n 0.47600
+ 10810n 0.47800 10910n 0.47800 10910n 0.48000 11010n 0.48000
+ 11010n 0.48200 11110n 0.48200 11110n 0.48400 11210n 0.48400
+ 11210n 0.48600 11310n 0.48600 11310n 0.48800 11410n 0.48800
+ 11410n 0.49000 11510n 0.49000 11510n 0.52250 11610n 0.52250
+ 11610n 0.52450 11710n 0.52450 11710n 0.52650 11810n 0.52650
+ 11810n 0.52850 11910n 0.52850 11910n 0.53050 12010n 0.53050
+ 12010n 0.53250 12110n 0.53250 12110n 0.53450 12210n 0.53450
+ 12210n 0.53650 12310n 0.53650 12310n 0.53850 12410n 0.53850
+ 12410n 0.54050 12510n 0.54050 12510n 0.54250 12610n 0.54250
+ 12610n 0.54450 12710n 0.54450 12710n 0.54650 12810n 0.54650
+ 12810n 0.54850 12910n 0.54850 12910n 0.55050 13010n 0.55050
+ 13010n 0.55250 13110n 0.55250 13110n 0.58500 13210n 0.58500
+ 13210n 0.58700 13310n 0.58700 13310n 0.58900 13410n 0.58900
+ 13410n 0.59100 13510n 0.59100 13510n 0.59300 13610n 0.59300
+ 13610n 0.59500 13710n 0.59500 13710n 0.59700 13810n 0.59700
+ 13810n 0.59900 13910n 0.59900 13910n 0.60100 14010n 0.60100
+ 14010n 0.60300 14110n 0.60300 14110n 0.60500 14210n 0.60500
+ 14210n 0.60700 14310n 0.60700 14310n 0.60900 14410n 0.60900
+ 14410n 0.61100 14510n 0.61100 14510n 0.61300 14610n 0.61300
+ 14610n 0.61500 14710n 0.61500 14710n 0.64750 14810n 0.64750
+ 14810n 0.64950 14910n 0.64950 14910n 0.65150 15010n 0.65150
+ 15010n 0.65350 15110n 0.65350 15110n 0.65550 15210n 0.65550
+ 15210n 0.65750 15310n 0.65750 15310n 0.65950 15410n 0.65950
+ 15410n 0.66150 15510n 0.66150 15510n 0.66350 15610n 0.66350
+ 15610n 0.66550 15710n 0.66550 15710n 0.66750 15810n 0.66750
+ 15810n 0.66950 15910n 0.66950 15910n 0.67150 16010n 0.67150
+ 16010n 0.67350 16110n 0.67350 16110n 0.67550 16210n 0.67550
+ 16210n 0.67750 16310n 0.67750 16310n 0.71000 16410n 0.71000
+ 16410n 0.71200 16510n 0.71200 16510n 0.71400 16610n 0.71400
+ 16610n 0.71600 16710n 0.71600 16710n 0.71800 16810n 0.71800
+ 16810n 0.72000 16910n 0.72000 16910n 0.72200 17010n 0.72200
+ 17010n 0.72400 17110n 0.72400 17110n 0.72600 17210n 0.72600
+ 17210n 0.72800 17310n 0.72800 17310n 0.73000 17410n 0.73000
+ 17410n 0.73200 17510n 0.73200 17510n 0.73400 17610n 0.73400
+ 17610n 0.73600 17710n 0.73600 17710n 0.73800 17810n 0.73800
+ 17810n 0.74000 17910n 0.74000 17910n 0.77250 18010n 0.77250
+ 18010n 0.77450 18110n 0.77450 18110n 0.77650 18210n 0.77650
+ 18210n 0.77850 18310n 0.77850 18310n 0.78050 18410n 0.78050
+ 18410n 0.78250 18510n 0.78250 18510n 0.78450 18610n 0.78450
+ 18610n 0.78650 18710n 0.78650 18710n 0.78850 18810n 0.78850
+ 18810n 0.79050 18910n 0.79050 18910n 0.79250 19010n 0.79250
+ 19010n 0.79450 19110n 0.79450 19110n 0.79650 19210n 0.79650
+ 19210n 0.79850 19310n 0.79850 19310n 0.80050 19410n 0.80050
+ 19410n 0.80250 19510n 0.80250 19510n 0.85000)
Vinn inns 0 PWL(
+ 0n 0.85000 110n 0.85000 110.2n 0.77125 210n 0.77125
+ 210.2n 0.76925 310n 0.76925 310.2n 0.76725 410n 0.76725
+ 410.2n 0.76525 510n 0.76525 510.2n 0.76325 610n 0.76325
+ 610.2n 0.76125 710n 0.76125 710.2n 0.75925 810n 0.75925
+ 810.2n 0.75725 910n 0.75725 910.2n 0.75525 1010n 0.75525
+ 1010.2n 0.75325 1110n 0.75325 1110.2n 0.75125 1210n 0.75125
+ 1210.2n 0.74925 1310n 0.74925 1310.2n 0.74725 1410n 0.74725
+ 1410.2n 0.74525 1510n 0.74525 1510.2n 0.74325 1610n 0.74325
+ 1610.2n 0.74125 1710n 0.74125 1710.2n 0.70875 1810n 0.70875
+ 1810.2n 0.70675 1910n 0.70675 1910.2n 0.70475 2010n 0.70475
+ 2010.2n 0.70275 2110n 0.70275 2110.2n 0.70075 2210n 0.70075
+ 2210.2n 0.69875 2310n 0.69875 2310.2n 0.69675 2410n 0.69675
+ 2410.2n 0.69475 2510n 0.69475 2510.2n 0.69275 2610n 0.69275
+ 2610.2n 0.69075 2710n 0.69075 2710.2n 0.68875 2810n 0.68875
+ 2810.2n 0.68675 2910n 0.68675 2910.2n 0.68475 3010n 0.68475
+ 3010.2n 0.68275 3110n 0.68275 3110.2n 0.68075 3210n 0.68075
+ 3210.2n 0.67875 3310n 0.67875 3310.2n 0.64625 3410n 0.64625
+ 3410.2n 0.64425 3510n 0.64425 3510.2n 0.64225 3610n 0.64225
+ 3610.2n 0.64025 3710n 0.64025 3710.2n 0.63825 3810n 0.63825
+ 3810.2n 0.63625 3910n 0.63625 3910.2n 0.63425 4010n 0.63425
+ 4010.2n 0.63225 4110n 0.63225 4110.2n 0.63025 4210n 0.63025
+ 4210.2n 0.62825 4310n 0.62825 4310.2n 0.62625 4410n 0.62625
+ 4410.2n 0.62425 4510n 0.62425 4510.2n 0.62225 4610n 0.62225
+ 4610.2n 0.62025 4710n 0.62025 4710.2n 0.61825 4810n 0.61825
+ 4810.2n 0.61625 4910n 0.61625 4910.2n 0.58375 5010n 0.58375
+ 5010.2n 0.58175 5110n 0.58175 5110.2n 0.57975 5210n 0.57975
+ 5210.2n 0.57775 5310n 0.57775 5310.2n 0.57575 5410n 0.57575
+ 5410.2n 0.57375 5510n 0.57375 5510.2n 0.57175 5610n 0.57175
+ 5610.2n 0.56975 5710n 0.56975 5710.2n 0.56775 5810n 0.56775
+ 5810.2n 0.56575 5910n 0.56575 5910.2n 0.56375 6010n 0.56375
+ 6010.2n 0.56175 6110n 0.56175 6110.2n 0.55975 6210n 0.55975
+ 6210.2n 0.55775 6310n 0.55775 6310.2n 0.55575 6410n 0.55575
+ 6410.2n 0.55375 6510n 0.55375 6510.2n 0.52125 6610n 0.52125
+ 6610.2n 0.51925 6710n 0.51925 6710.2n 0.51725 6810n 0.51725
+ 6810.2n 0.51525 6910n 0.51525 6910.2n 0.51325 7010n 0.51325
+ 7010.2n 0.51125 7110n 0.51125 7110.2n 0.50925 7210n 0.50925
+ 7210.2n 0.50725 7310n 0.50725 7310.2n 0.50525 7410n 0.50525
+ 7410.2n 0.50325 7510n 0.50325 7510.2n 0.50125 7610n 0.50125
+ 7610.2n 0.49925 7710n 0.49925 7710.2n 0.49725 7810n 0.49725
+ 7810.2n 0.49525 7910n 0.49525 7910.2n 0.49325 8010n 0.49325
+ 8010.2n 0.49125 8110n 0.49125 8110.2n 0.45875 8210n 0.45875
+ 8210.2n 0.45675 8310n 0.45675 8310.2n 0.45475 8410n 0.45475
+ 8410.2n 0.45275 8510n 0.45275 8510.2n 0.45075 8610n 0.45075
+ 8610.2n 0.44875 8710n 0.44875 8710.2n 0.44675 8810n 0.44675
+ 8810.2n 0.44475 8910n 0.44475 8910.2n 0.44275 9010n 0.44275
+ 9010.2n 0.44075 9110n 0.44075 9110.2n 0.43875 9210n 0.43875
+ 9210.2n 0.43675 9310n 0.43675 9310.2n 0.43475 9410n 0.43475
+ 9410.2n 0.43275 9510n 0.43275 9510.2n 0.43075 9610n 0.43075
+ 9610.2n 0.42875 9710n 0.42875 9710.2n 0.35000 9810n 0.35000
+ 9810.2n 0.85000 9910n 0.85000 9910.2n 0.74000 10010n 0.74000
+ 10010n 0.73800 10110n 0.73800 10110n 0.73600 10210n 0.73600
+ 10210n 0.73400 10310n 0.73400 10310n 0.73200 10410n 0.73200
+ 10410n 0.73000 10510n 0.73000 10510n 0.72800 10610n 0.72800
+ 10610n 0.72600 10710n 0.72600 10710n 0.72400 10810n 0.72400
+ 10810n 0.72200 10910n 0.72200 10910n 0.72000 11010n 0.72000
+ 11010n 0.71800 11110n 0.71800 11110n 0.71600 11210n 0.71600
+ 11210n 0.71400 11310n 0.71400 11310n 0.71200 11410n 0.71200
+ 11410n 0.71000 11510n 0.71000 11510n 0.67750 11610n 0.67750
+ 11610n 0.67550 11710n 0.67550 11710n 0.67350 11810n 0.67350
+ 11810n 0.67150 11910n 0.67150 11910n 0.66950 12010n 0.66950
+ 12010n 0.66750 12110n 0.66750 12110n 0.66550 12210n 0.66550
+ 12210n 0.66350 12310n 0.66350 12310n 0.66150 12410n 0.66150
+ 12410n 0.65950 12510n 0.65950 12510n 0.65750 12610n 0.65750
+ 12610n 0.65550 12710n 0.65550 12710n 0.65350 12810n 0.65350
+ 12810n 0.65150 12910n 0.65150 12910n 0.64950 13010n 0.64950
+ 13010n 0.64750 13110n 0.64750 13110n 0.61500 13210n 0.61500
+ 13210n 0.61300 13310n 0.61300 13310n 0.61100 13410n 0.61100
+ 13410n 0.60900 13510n 0.60900 13510n 0.60700 13610n 0.60700
+ 13610n 0.60500 13710n 0.60500 13710n 0.60300 13810n 0.60300
+ 13810n 0.60100 13910n 0.60100 13910n 0.59900 14010n 0.59900
+ 14010n 0.59700 14110n 0.59700 14110n 0.59500 14210n 0.59500
+ 14210n 0.59300 14310n 0.59300 14310n 0.59100 14410n 0.59100
+ 14410n 0.58900 14510n 0.58900 14510n 0.58700 14610n 0.58700
+ 14610n 0.58500 14710n 0.58500 14710n 0.55250 14810n 0.55250
+ 14810n 0.55050 14910n 0.55050 14910n 0.54850 15010n 0.54850
+ 15010n 0.54650 15110n 0.54650 15110n 0.54450 15210n 0.54450
+ 15210n 0.54250 15310n 0.54250 15310n 0.54050 15410n 0.54050
+ 15410n 0.53850 15510n 0.53850 15510n 0.53650 15610n 0.53650
+ 15610n 0.53450 15710n 0.53450 15710n 0.53250 15810n 0.53250
+ 15810n 0.53050 15910n 0.53050 15910n 0.52850 16010n 0.52850
+ 16010n 0.52650 16110n 0.52650 16110n 0.52450 16210n 0.52450
+ 16210n 0.52250 16310n 0.52250 16310n 0.49000 16410n 0.49000
+ 16410n 0.48800 16510n 0.48800 16510n 0.48600 16610n 0.48600
+ 16610n 0.48400 16710n 0.48400 16710n 0.48200 16810n 0.48200
+ 16810n 0.48000 16910n 0.48000 16910n 0.47800 17010n 0.47800
+ 17010n 0.47600 17110n 0.47600 17110n 0.47400 17210n 0.47400
+ 17210n 0.47200 17310n 0.47200 17310n 0.47000 17410n 0.47000
+ 17410n 0.46800 17510n 0.46800 17510n 0.46600 17610n 0.46600
+ 17610n 0.46400 17710n 0.46400 17710n 0.46200 17810n 0.46200
+ 17810n 0.46000 17910n 0.46000 17910n 0.42750 18010n 0.42750
+ 18010n 0.42550 18110n 0.42550 18110n 0.42350 18210n 0.42350
+ 18210n 0.42150 18310n 0.42150 18310n 0.41950 18410n 0.41950
+ 18410n 0.41750 18510n 0.41750 18510n 0.41550 18610n 0.41550
+ 18610n 0.41350 18710n 0.41350 18710n 0.41150 18810n 0.41150
+ 18810n 0.40950 18910n 0.40950 18910n 0.40750 19010n 0.40750
+ 19010n 0.40550 19110n 0.40550 19110n 0.40350 19210n 0.40350
+ 19210n 0.40150 19310n 0.40150 19310n 0.39950 19410n 0.39950
+ 19410n 0.39750 19510n 0.39750 19510n 0.35000)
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
    let threshold_mv = 1000*((2*k - 5 + m)*62.5m - 0.03 + (first - 0.5)*0.004)
    set label = "{$mname}_$&number"
    echo "{$label}_mv = $&threshold_mv"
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
  print supply_ua ladder_ua mode_settle_mv tap_error_mv ref_error_mv
else
  echo "subadc: a comparator flipped outside its window, or the ends of the range were wrong"
end
.endc
.end
