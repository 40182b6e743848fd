Kick-back error per unit of weight imbalance, whole macro

* Flag 1 has the largest imbalance of the reference matrix (W+ - W- = -8). Its threshold is
* bisected twice with the other bands and TVT at VCM: on band 4 (weight -3) in normal mode, and
* on TVT in test mode. The nominal devices match, so the threshold error in units is set by the
* macro's own asymmetry between the nodes, which is dominated by kick-back through the lagging
* band lines. k is that error divided by the imbalance. A run searches the mode that its mode
* parameter gives, so the two searches run side by side. Each step restarts a run of three
* conversions, reads the flag at the third, and halves the interval: 7 steps from a 25 mV bracket
* around the expected threshold, 0.2 mV a step as 10 steps from +/-0.1 V gave. A final interval
* that still touches an end that no step has tried is a miss, and the search goes on in the
* neighbouring bracket from its last trial, at most four times, after which no figure is printed.
* Each figure is printed as soon as its search ends, because a vector made with let lives in
* the plot of the last run and is gone after the next one.

.param tclk=5n vcm=0.6 vrst=0.85
.param vband=0 vtest=0 mode=0

.include ../spice/nensign.spice
.include ../build/netlist/matrix.spice

* supplies and references
Vdd vdd 0 {vdd}
Vvcm vcm_source 0 {vcm}
Rvcm vcm_source vcm 20
Vvrst vrst_source 0 {vrst}
Rvrst vrst_source vrst 20

* inputs
Vvin0 vin0_source 0 {vcm}
Rvin0 vin0_source vin0 500
Vvin1 vin1_source 0 {vcm}
Rvin1 vin1_source vin1 500
Vvin2 vin2_source 0 {vcm}
Rvin2 vin2_source vin2 500
Vvin3 vin3_source 0 {vcm}
Rvin3 vin3_source vin3 500
Vvin4 vin4_source 0 {vcm+vband}
Rvin4 vin4_source vin4 500
Vvin5 vin5_source 0 {vcm}
Rvin5 vin5_source vin5 500
Vvin6 vin6_source 0 {vcm}
Rvin6 vin6_source vin6 500
Vvin7 vin7_source 0 {vcm}
Rvin7 vin7_source vin7 500
Vtvt tvt_source 0 {vcm+vtest}
Rtvt tvt_source tvt 500
Vtest test_source 0 {mode*vdd}
Rtest test_source test 500

* CLK starts low and the top plates start at VRST, as in the macro bench. A start in reset
* failed its operating point at slow_cold, because the boosted reset line is not lifted at DC.
Vclk clk_source 0 PULSE(0 {vdd} {tclk-50p} 100p 100p {tclk/2-100p} {tclk})
Rclk clk_source clk 500

xdut vin0 vin1 vin2 vin3 vin4 vin5 vin6 vin7 vcm vrst tvt test clk flag0 flag1 flag2 flag3 vdd 0 nensign
Cflag0 flag0 0 20f
Cflag1 flag1 0 20f
Cflag2 flag2 0 20f
Cflag3 flag3 0 20f

.ic v(xdut.p0)={vrst} v(xdut.n0)={vrst} v(xdut.p1)={vrst} v(xdut.n1)={vrst} v(xdut.p2)={vrst} v(xdut.n2)={vrst} v(xdut.p3)={vrst} v(xdut.n3)={vrst}

Vperiod period_node 0 {tclk}
Vmode mode_node 0 {mode}

.control
save v(flag1)
let period = @vperiod[dc]
let supply = @vdd[dc]
let sample = 3*period + 0.9n
let tstop = sample + 0.05n

let width = 25m
let mode_now = @vmode[dc]

if mode_now eq 0

* normal mode, band 4 of weight -3: the flag is high below the threshold
* k_normal read 0.0020 at typical (CI run of 2026-12-23), a threshold of 16 k/3 V
let lo = 10.7m - width/2
let hi = 10.7m + width/2
let lo_ok = 0
let hi_ok = 0
let misses = 0
let searching = 1
while searching > 0
  let step = 0
  while step < 7
    let mid = (lo + hi)/2
    alterparam vband = $&mid
    alterparam vtest = 0
    alterparam mode = 0
    reset
    tran 20p $&tstop
    meas tran level find v(flag1) at=$&sample
    if level > supply/2
      let lo = mid
      let lo_ok = 1
    else
      let hi = mid
      let hi_ok = 1
    end
    let step = step + 1
  end
  let searching = 0
  if lo_ok eq 0
    let lo = hi - width
    let searching = 1
  end
  if hi_ok eq 0
    let hi = lo + width
    let searching = 1
  end
  if searching > 0
    let misses = misses + 1
    if misses > 4
      let searching = 0
    end
  end
end
if misses > 4
  echo "kickback: k_normal threshold beyond four brackets from its expected figure"
else
  let k_normal = 3*(lo + hi)/16
  echo "k_normal = $&k_normal"
end

else

* test mode, TVT on the test unit of P1: the flag is high above the threshold
* k_test read 0.0018 at typical (CI run of 2026-12-23), a threshold of -16 k V
let lo = -29.5m - width/2
let hi = -29.5m + width/2
let lo_ok = 0
let hi_ok = 0
let misses = 0
let searching = 1
while searching > 0
  let step = 0
  while step < 7
    let mid = (lo + hi)/2
    alterparam vband = 0
    alterparam vtest = $&mid
    alterparam mode = 1
    reset
    tran 20p $&tstop
    meas tran level find v(flag1) at=$&sample
    if level > supply/2
      let hi = mid
      let hi_ok = 1
    else
      let lo = mid
      let lo_ok = 1
    end
    let step = step + 1
  end
  let searching = 0
  if lo_ok eq 0
    let lo = hi - width
    let searching = 1
  end
  if hi_ok eq 0
    let hi = lo + width
    let searching = 1
  end
  if searching > 0
    let misses = misses + 1
    if misses > 4
      let searching = 0
    end
  end
end
if misses > 4
  echo "kickback: k_test threshold beyond four brackets from its expected figure"
else
  let k_test = 0 - (lo + hi)/16
  echo "k_test = $&k_test"
end

end
.endc
.end
