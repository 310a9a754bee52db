Amplify-phase noise of one half, referred to the stage input and combined for both halves
.param vdd=1.2
.param vod=0
.options num_threads=1 gmin=1e-16
.include amplify.inc

Xota topn topp outp outn o1p o1n vcmfb ibias_a vdd 0 ota

* Spare branches beside each holder, open in the main run. Their series capacitors keep the DC point
* unchanged when the branches are switched in for the holder check below.
Cxfp hhfp xhfp 1
Rxfp xhfp topp 1e30 noisy=0
Cxfn hhfn xhfn 1
Rxfn xhfn topn 1e30 noisy=0
Cxu1ap hh1 xhu1ap 1
Rxu1ap xhu1ap topp 1e30 noisy=0
Cxu1bp hh2 xhu1bp 1
Rxu1bp xhu1bp topp 1e30 noisy=0
Cxu2ap hh3 xhu2ap 1
Rxu2ap xhu2ap topp 1e30 noisy=0
Cxu2bp hh4 xhu2bp 1
Rxu2bp xhu2bp topp 1e30 noisy=0
Cxu3ap hh5 xhu3ap 1
Rxu3ap xhu3ap topp 1e30 noisy=0
Cxu3bp hh6 xhu3bp 1
Rxu3bp xhu3bp topp 1e30 noisy=0
Cxqap hh7 xhqap 1
Rxqap xhqap topp 1e30 noisy=0
Cxqbp hh8 xhqbp 1
Rxqbp xhqbp topp 1e30 noisy=0
Cxu1an hh11 xhu1an 1
Rxu1an xhu1an topn 1e30 noisy=0
Cxu1bn hh12 xhu1bn 1
Rxu1bn xhu1bn topn 1e30 noisy=0
Cxu2an hh13 xhu2an 1
Rxu2an xhu2an topn 1e30 noisy=0
Cxu2bn hh14 xhu2bn 1
Rxu2bn xhu2bn topn 1e30 noisy=0
Cxu3an hh15 xhu3an 1
Rxu3an xhu3an topn 1e30 noisy=0
Cxu3bn hh16 xhu3bn 1
Rxu3bn xhu3bn topn 1e30 noisy=0
Cxqan hh17 xhqan 1
Rxqan xhqan topn 1e30 noisy=0
Cxqbn hh18 xhqbn 1
Rxqbn xhqbn topn 1e30 noisy=0

* Differential test currents into the outputs for the feedback factor, off in the noise runs
Itestp 0 outp dc 0 ac 0
Itestn outn 0 dc 0 ac 0

* a copy of the array alone, for the value of Cf at this corner
Xcfcopy cfb 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 cftop 0 0 capdac
Vcfb cfb 0 0
Vcftop cftop 0 0 ac 0

* rppd noise check, apart from the loop
Xrchk rchk 0 0 rppd w=0.5e-6 l=19.1e-6 m=1 b=0
Cchk rchk 0 1p

.control
set num_threads=1
op
let dc_diff_mv = 1000 * (v(outp) - v(outn))
let dc_cm_mv = 1000 * ((v(outp) + v(outn)) / 2 - 0.6)
set dc_diff = $&dc_diff_mv
set dc_cm = $&dc_cm_mv

* Feedback factor from a differential current into the outputs, with the reference stimulus off:
* the summing nodes see the outputs only through Cf, so beta = Cf / Ctot.
alter vrefp acmag = 0
alter itestp acmag = 1
alter itestn acmag = 1
alter vcftop acmag = 1
ac lin 1 1meg 1meg
let beta = mag(v(topp) - v(topn)) / mag(v(outp) - v(outn))
let cf = mag(i(vcfb)) / (2 * pi * 1e6)
let ctot = cf / beta
set beta = $&beta
set cf_farad = $&cf
set ctot_farad = $&ctot
alter vrefp acmag = 1
alter itestp acmag = 0
alter itestn acmag = 0
alter vcftop acmag = 0

noise v(outp, outn) vrefp dec 20 2.44k 1g
let out_total = onoise_total
set out_noise = $&out_total

* Rerun with a spare branch of one ninth of each holder's value in parallel, so the holders' AC
* conductance grows ten times while the DC point stays. Any noise they made would grow ten times in
* power, so the change in the total bounds their contribution.
alter rxfp 5.556G
alter rxfn 5.556G
alter rxu1ap 11.11G
alter rxu1bp 11.11G
alter rxu2ap 11.11G
alter rxu2bp 11.11G
alter rxu3ap 11.11G
alter rxu3bp 11.11G
alter rxqap 22.22G
alter rxqbp 22.22G
alter rxu1an 11.11G
alter rxu1bn 11.11G
alter rxu2an 11.11G
alter rxu2bn 11.11G
alter rxu3an 11.11G
alter rxu3bn 11.11G
alter rxqan 22.22G
alter rxqbn 22.22G
noise v(outp, outn) vrefp dec 20 2.44k 1g
let holder_uvrms = 1e6 * sqrt(abs(onoise_total^2 - $out_noise^2) / 9) / 4
set holder = $&holder_uvrms

* a lone 10 k rppd on 1 pF must show its kT/C, or the kit's resistors are silent
noise v(rchk) vrefp dec 20 2.44k 1g
let rppd_check_uvrms = 1e6 * onoise_total
let rppd_expected_uvrms = 1e6 * sqrt(1.380649e-23 * 343.15 / 1e-12)

* Sampling kT/C at 70 C (the row's only temperature): the top plates sample kT Ctot, and Cs = 4 Cf
* carries the signal, so 2kT Ctot / Cs^2 per half at the input. Referred to the stage input by the
* gain of 4, then both halves.
let ktc = 2 * 1.380649e-23 * 343.15 * $ctot_farad / (4 * $cf_farad)^2
let ota_uvrms = 1e6 * $out_noise / 4
let half_uvrms = sqrt(ota_uvrms^2 + 1e12 * ktc)
let input_uvrms = half_uvrms / sqrt(2)
let ktc_uvrms = 1e6 * sqrt(ktc)

* a wrong DC point voids the figure
if abs($dc_diff) > 10
  let input_uvrms = 1000
end
if abs($dc_cm) > 10
  let input_uvrms = 1000
end

echo "input_uvrms = $&input_uvrms"
echo "half_uvrms = $&half_uvrms"
echo "amplify_uvrms = $&ota_uvrms"
echo "ktc_uvrms = $&ktc_uvrms"
let cf_ff = 1e15 * $cf_farad
let ctot_ff = 1e15 * $ctot_farad
echo "beta = $beta"
echo "cf_ff = $&cf_ff"
echo "summing_node_ff = $&ctot_ff"
echo "holder_uvrms = $holder"
echo "rppd_check_uvrms = $&rppd_check_uvrms"
echo "rppd_check_expected_uvrms = $&rppd_expected_uvrms"
echo "dc_diff_mv = $dc_diff"
echo "dc_cm_mv = $dc_cm"
.endc
.end
