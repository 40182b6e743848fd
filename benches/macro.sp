Nensign macro on the reference vectors, circuit of benches/macro.py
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

.end
