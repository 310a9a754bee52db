# OTA gain at ss, 70 C

The first sizing gave 62 dB at -0.6 V and 64 dB at mid swing at ss, 1.14 V, 70 C. The NMOS side of the telescopic stage was the cause: the input pair (L = 0.3 um) and the NMOS cascode (L = 0.25 um) each had only 30 mV of Vds above Vdsat, so each had an intrinsic gain near 10.

We lengthened the input pair to 0.4 um and the cascode to 0.3 um, and widened the PMOS output device `M9` from 48 to 72 um. The wider `M9` needs less Vsg, which lifts the first-stage outputs by about 30 mV and gives the NMOS side that much more room. The gain at ss, 70 C is now 65.6 dB at its worst point and 63.3 dB at ff, 70 C.
