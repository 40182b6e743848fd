Nensign macro on the reference vectors
.param tclk=5n
.param vdd=1.2
.param vcm=0.6
.param vrst=0.85
.param rsource_vcm=20
.param rsource_vrst=20

.include ../spice/nensign.spice
.include macro_stimulus.inc

* supplies and references
Vdd vdd 0 {vdd}
Vvcm vcm_source 0 {vcm}
Rvcm vcm_source vcm {rsource_vcm}
Vvrst vrst_source 0 {vrst}
Rvrst vrst_source vrst {rsource_vrst}

* inputs
Rvin0 vin0_source vin0 500
Rvin1 vin1_source vin1 500
Rvin2 vin2_source vin2 500
Rvin3 vin3_source vin3 500
Rvin4 vin4_source vin4 500
Rvin5 vin5_source vin5 500
Rvin6 vin6_source vin6 500
Rvin7 vin7_source vin7 500
Vtvt tvt_source 0 {vcm}
Rtvt tvt_source tvt 500
Vtest test_source 0 0
Rtest test_source test 500
Vclk clk_source 0 PULSE(0 {vdd} {tclk-50p} 100p 100p {tclk/2-100p} {tclk})
Rclk clk_source clk 500

xdut vin0 vin1 vin2 vin3 vin4 vin5 vin6 vin7 vcm vrst tvt test clk flag0 flag1 flag2 flag3 vdd 0 nensign
Cflag0 flag0 0 20f
Cflag1 flag1 0 20f
Cflag2 flag2 0 20f
Cflag3 flag3 0 20f

* the top plates float until the first reset, so the operating point starts them at VRST
.ic v(xdut.p0)={vrst} v(xdut.n0)={vrst} v(xdut.p1)={vrst} v(xdut.n1)={vrst}
.ic v(xdut.p2)={vrst} v(xdut.n2)={vrst} v(xdut.p3)={vrst} v(xdut.n3)={vrst}

* the period as a node, so that the control block can read it
Vperiod period 0 {tclk}

.control
save v(flag0) v(flag1) v(flag2) v(flag3) v(expect0) v(expect1) v(expect2) v(expect3)
save i(vdd) i(vvin0) i(vvin1) i(vvin2) i(vvin3) i(vvin4) i(vvin5) i(vvin6) i(vvin7)
let period = @vperiod[dc]
let supply = @vdd[dc]
let first = 2
let last = 65
let grid = 10p
let tstop = (last + 2)*period + 0.5n
tran $&grid $&tstop 0 50p

* charges delivered by the sources, integrated on the simulator's own points before resampling
let charge_vdd = -integ(i(vdd))
let charge_in0 = -integ(i(vvin0))
let charge_in1 = -integ(i(vvin1))
let charge_in2 = -integ(i(vvin2))
let charge_in3 = -integ(i(vvin3))
let charge_in4 = -integ(i(vvin4))
let charge_in5 = -integ(i(vvin5))
let charge_in6 = -integ(i(vvin6))
let charge_in7 = -integ(i(vvin7))
linearize v(flag0) v(flag1) v(flag2) v(flag3) v(expect0) v(expect1) v(expect2) v(expect3) charge_vdd charge_in0 charge_in1 charge_in2 charge_in3 charge_in4 charge_in5 charge_in6 charge_in7

* CLK rise n is at (n + 1) tclk and decides vector n, whose flags are read at rise + 0.9 ns and at the next rise + 0.15 ns
let correct = 0
let k = first
while k le last
  let early = floor(((k + 1)*period + 0.9n)/grid + 0.5)
  let late = floor(((k + 2)*period + 0.15n)/grid + 0.5)
  let expected = vector(4)
  let expected[0] = v(expect0)[early] gt 0.5
  let expected[1] = v(expect1)[early] gt 0.5
  let expected[2] = v(expect2)[early] gt 0.5
  let expected[3] = v(expect3)[early] gt 0.5
  let read_early = vector(4)
  let read_early[0] = v(flag0)[early] gt supply/2
  let read_early[1] = v(flag1)[early] gt supply/2
  let read_early[2] = v(flag2)[early] gt supply/2
  let read_early[3] = v(flag3)[early] gt supply/2
  let read_late = vector(4)
  let read_late[0] = v(flag0)[late] gt supply/2
  let read_late[1] = v(flag1)[late] gt supply/2
  let read_late[2] = v(flag2)[late] gt supply/2
  let read_late[3] = v(flag3)[late] gt supply/2
  let right = (1 - abs(read_early - expected))*(1 - abs(read_late - expected))
  let correct = correct + 4*mean(right)
  if mean(right) lt 1
    echo "vector $&k missed, flags read $&read_early and $&read_late, expected $&expected"
  end
  let k = k + 1
end

* power over the settled conversions, rise 2 to rise 66
let conversions = last - first + 1
let begin = floor((first + 1)*period/grid + 0.5)
let finish = floor((last + 2)*period/grid + 0.5)
let power = supply*(charge_vdd[finish] - charge_vdd[begin])/(conversions*period)*1e3

* input charge: each pin's net charge from one rise to the next, in magnitude, summed over the eight pins
let drawn = 0
let k = first
while k le last
  let lower = floor((k + 1)*period/grid + 0.5)
  let upper = floor((k + 2)*period/grid + 0.5)
  let drawn = drawn + abs(charge_in0[upper] - charge_in0[lower]) + abs(charge_in1[upper] - charge_in1[lower])
  let drawn = drawn + abs(charge_in2[upper] - charge_in2[lower]) + abs(charge_in3[upper] - charge_in3[lower])
  let drawn = drawn + abs(charge_in4[upper] - charge_in4[lower]) + abs(charge_in5[upper] - charge_in5[lower])
  let drawn = drawn + abs(charge_in6[upper] - charge_in6[lower]) + abs(charge_in7[upper] - charge_in7[lower])
  let k = k + 1
end
let drawn = drawn/conversions*1e12

echo "flags_correct = $&correct"
echo "vdd_power_mw = $&power"
echo "input_charge_pc = $&drawn"
.endc
.end
