haysplit common-mode loop start from either rail, one half converting a zero input
.param vdd=1.2

.include ../spice/half.sp
.param sense_at_vdd=0

Vsupply vdd 0 {vdd}
Vrefp vrefp_src 0 0.85
Vrefn vrefn_src 0 0.35
Vcm vcm_src 0 0.6
Rrefp vrefp_src vrefp 10
Rrefn vrefn_src vrefn 10
Rcm vcm_src vcm 10

* clock starts high, so the first conversion's p2 begins near 50 ns
Vclk clk_src 0 pulse({vdd} 0 50n 0.2n 0.2n 49.8n 100n)
Rclk clk_src clk 50

Vinp vinp_src 0 0.6
Vinn vinn_src 0 0.6
Rinp vinp_src vinp 50
Rinn vinn_src vinn 50
Vmode mode_src 0 0
Rmode mode_src mode 50

xphase clk p1 p1b p1e p1eb p2 p2b vdd 0 phasegen
xbias ibias ibias_spare vcmi vcmref vcasc vdd 0 bias
xhalf vinp vinn resp resn d1 d2 d3 d4 d5 d6 mode mode_q
+ p1 p1b p1e p1eb p2 p2b vrefp vrefn vcm vcmi vcmref vcasc ibias vdd 0 half

* next stage: samples in p2 through a bootstrapped switch, reset to vcm in p1
xlp p2 p2b resp clp clp clp clp clp clp clp clp vdd 0 bootstrap
xln p2 p2b resn cln cln cln cln cln cln cln cln vdd 0 bootstrap
xlr p1 p1b vcm clp clp clp clp cln cln cln cln vdd 0 bootstrap
xclp clp 0 cap_cmim w=14.09u l=14.09u
xcln cln 0 cap_cmim w=14.09u l=14.09u
xclp2 clp 0 cap_cmim w=4.4u l=4.4u
xcln2 cln 0 cap_cmim w=4.4u l=4.4u

* The sense node is the only node set by hand: at 0 V in the first run and at the supply in
* the second. Every other node, the bias included, comes from the operating point in p1.
* Gmin stepping fails on this deck after about 30 s, and source stepping alone finds the same
* operating point in a few seconds. The default solver stays: with KLU, source stepping failed
* at ss and the run fell back to a transient operating point.
.options rshunt=1e10 reltol=2e-3 gminsteps=0 noopiter
.ic v(xhalf.xmdac.sense)={sense_at_vdd*vdd}

.control
set num_threads=1
save vdd p2 resp resn vcm xhalf.xmdac.sense

* Each run stops at the end of every conversion to read the output common mode 40 ns into
* that p2, and ends once three conversions in a row are within 10 mV or after 25.
foreach start 0 1
  alterparam sense_at_vdd = $start
  reset
  delete all
  stop when time > 98n
  tran 1n 2600n 0 2n
  let most = 25
  let in_row = 3
  let conversion = 1
  let good_run = 0
  let first_good = 0
  let tnext = 98n
  let vhalf = v(vdd)[0] / 2

  while conversion <= most
    let tp2 = -1
    meas tran tp2 when v(p2)=vhalf rise=$&conversion
    if tp2 <= 0
      echo "p2 edge $&conversion not found"
      quit 1
    end
    let tsample = tp2 + 40n
    let vp = -10
    let vn = -10
    let vref = -10
    meas tran vp find v(resp) at=$&tsample
    meas tran vn find v(resn) at=$&tsample
    meas tran vref find v(vcm) at=$&tsample
    if vp < -1 or vn < -1 or vref < -1
      echo "output not read at conversion $&conversion"
      quit 1
    end
    let cm_error_mv = 1e3 * ((vp + vn) / 2 - vref)
    echo "start $start conversion $&conversion cm_error_mv $&cm_error_mv"
    if abs(cm_error_mv) < 10
      if good_run = 0
        let first_good = conversion
      end
      let good_run = good_run + 1
    else
      let good_run = 0
    end
    if good_run >= in_row
      break
    end
    let conversion = conversion + 1
    if conversion <= most
      let tnext = tnext + 100n
      delete all
      stop when time > $&tnext
      resume
    end
  end

  * no settled run of three within 25 conversions voids the figure
  let conversions = first_good
  if good_run < in_row
    let conversions = 1000
  end
  if $start = 0
    set from_zero = $&conversions
  else
    set from_vdd = $&conversions
  end
end

let from_zero = $from_zero
let from_vdd = $from_vdd
let worst = from_zero
if from_vdd > worst
  let worst = from_vdd
end
echo "conversions_from_zero = $&from_zero"
echo "conversions_from_vdd = $&from_vdd"
echo "conversions = $&worst"
.endc
.end
