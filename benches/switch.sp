band switch on-resistance and residual
.include ../spice/phase_gen.spice
.include ../spice/test_mux.spice
.include ../spice/gate_boost.spice
.include ../spice/band_switch.spice
.include ../spice/bootstrap_switch.spice
.include ../spice/core.spice
.include ../spice/comparator.spice
.include ../spice/sr_latch.spice
.include ../spice/reset_switch.spice
.include ../build/netlist/matrix.spice
.include ../spice/nensign.spice

* supplies and references
vdd vdd 0 {vdd}
vvcm vcm_src 0 0.6
rvcm vcm_src VCM 20
vvcmr vcmr_src 0 0.6
rvcmr vcmr_src VCMR 20
vvrst vrst_src 0 0.85
rvrst vrst_src VRST 20

* clock, mode and test voltage
vclk clk_src 0 pulse(0 {vdd} 0.5n 100p 100p 2.4n 5n)
rclk clk_src CLK 500
vtest test_src 0 0
rtest test_src TEST 500
vtvt tvt_src 0 0.6
rtvt tvt_src TVT 500

* front end
* no core here, so a source stands for its completion detect, 0.75 ns after CLK rises as the
* core decides at slow. Tied low, the hold lasted until the time-out and the band steps below
* landed while the input gates were still on.
vdone done_src 0 pulse(0 {vdd} 1.25n 50p 50p 0.6n 5n)
rdone done_src DONE 500
xphase CLK DONE CMP CMPB RST EVAL VCMP vdd 0 phase_gen
xmux EVAL RST TEST TVT VCM T BC BT SV SVN ST SHB vdd 0 test_mux
xboostc VCMP BC vdd 0 gate_boost kick=8.5u
xboostb SHB BB vdd 0 gate_boost kick=8u
xboostt ST BT vdd 0 gate_boost kick=3.5u
xboostr RST RSTH vdd 0 gate_boost kick=5u
XCWSV SV 0 cparasitic c=25f
XCWSVN SVN 0 cparasitic c=25f
XCWBC BC 0 cparasitic c=22f
XCWBB BB 0 cparasitic c=20f
XCWBT BT 0 cparasitic c=5f
XCWRSTH RSTH 0 cparasitic c=26f
XCWCMP CMP 0 cparasitic c=60f
XCWCMPB CMPB 0 cparasitic c=60f

* band 0 measures the on-resistance: its line is forced 5 mV above the input level, and its
* reference gates sit on a separate vcm source so the forcing current does not move vcm
vin0 in0_src 0 pwl(0 0.2000 7.20n 0.2000 7.30n 0.2000 12.20n 0.2000 12.30n 0.2000 17.20n 0.2000 17.30n 0.2500 22.20n 0.2500 22.30n 0.3000 27.20n 0.3000 27.30n 0.3500 32.20n 0.3500 32.30n 0.4000 37.20n 0.4000 37.30n 0.4500 42.20n 0.4500 42.30n 0.5000 47.20n 0.5000 47.30n 0.5500 52.20n 0.5500 52.30n 0.6000 57.20n 0.6000 57.30n 0.6500 62.20n 0.6500 62.30n 0.7000 67.20n 0.7000 67.30n 0.7500 72.20n 0.7500 72.30n 0.8000 77.20n 0.8000 77.30n 0.8500 82.20n 0.8500 82.30n 0.9000 87.20n 0.9000 87.30n 0.9500 92.20n 0.9500 92.30n 1.0000)
rin0 in0_src VIN0 500
vforce force_src 0 pwl(0 0.2050 7.20n 0.2050 7.30n 0.2050 12.20n 0.2050 12.30n 0.2050 17.20n 0.2050 17.30n 0.2550 22.20n 0.2550 22.30n 0.3050 27.20n 0.3050 27.30n 0.3550 32.20n 0.3550 32.30n 0.4050 37.20n 0.4050 37.30n 0.4550 42.20n 0.4550 42.30n 0.5050 47.20n 0.5050 47.30n 0.5550 52.20n 0.5550 52.30n 0.6050 57.20n 0.6050 57.30n 0.6550 62.20n 0.6550 62.30n 0.7050 67.20n 0.7050 67.30n 0.7550 72.20n 0.7550 72.30n 0.8050 77.20n 0.8050 77.30n 0.8550 82.20n 0.8550 82.30n 0.9050 87.20n 0.9050 87.30n 0.9550 92.20n 0.9550 92.30n 1.0050)
xband0 VIN0 VCMR B0 SV SVN BC BB vdd 0 band_switch
vsense force_src B0 0

* band 1 measures the residual after full-scale steps, on 12 units and its parasitics
vin1 in1_src 0 pwl(0 1.0000 7.20n 1.0000 7.30n 0.2000 12.20n 0.2000 12.30n 1.0000 17.20n 1.0000 17.30n 0.2000 22.20n 0.2000 22.30n 1.0000 27.20n 1.0000 27.30n 0.2000 32.20n 0.2000 32.30n 1.0000 37.20n 1.0000 37.30n 0.2000 42.20n 0.2000 42.30n 1.0000 47.20n 1.0000 47.30n 0.2000 52.20n 0.2000 52.30n 1.0000 57.20n 1.0000 57.30n 0.2000 62.20n 0.2000 62.30n 1.0000 67.20n 1.0000 67.30n 0.2000 72.20n 0.2000 72.30n 1.0000 77.20n 1.0000 77.30n 0.2000 82.20n 0.2000 82.30n 1.0000 87.20n 1.0000 87.30n 0.2000 92.20n 0.2000 92.30n 1.0000)
rin1 in1_src VIN1 500
xband1 VIN1 VCM B1 SV SVN BC BB vdd 0 band_switch
.subckt band_load b node vcm
XU1 node b cap_cmim w=3.5u l=3.5u
XU2 node b cap_cmim w=3.5u l=3.5u
XU3 node b cap_cmim w=3.5u l=3.5u
XU4 node b cap_cmim w=3.5u l=3.5u
XU5 node b cap_cmim w=3.5u l=3.5u
XU6 node b cap_cmim w=3.5u l=3.5u
XU7 node b cap_cmim w=3.5u l=3.5u
XU8 node b cap_cmim w=3.5u l=3.5u
XU9 node b cap_cmim w=3.5u l=3.5u
XU10 node b cap_cmim w=3.5u l=3.5u
XU11 node b cap_cmim w=3.5u l=3.5u
XU12 node b cap_cmim w=3.5u l=3.5u
XD1 node vcm cap_cmim w=3.5u l=3.5u
XD2 node vcm cap_cmim w=3.5u l=3.5u
XD3 node vcm cap_cmim w=3.5u l=3.5u
XD4 node vcm cap_cmim w=3.5u l=3.5u
XD5 node vcm cap_cmim w=3.5u l=3.5u
XD6 node vcm cap_cmim w=3.5u l=3.5u
XD7 node vcm cap_cmim w=3.5u l=3.5u
XD8 node vcm cap_cmim w=3.5u l=3.5u
XD9 node vcm cap_cmim w=3.5u l=3.5u
XD10 node vcm cap_cmim w=3.5u l=3.5u
XD11 node vcm cap_cmim w=3.5u l=3.5u
XD12 node vcm cap_cmim w=3.5u l=3.5u
XD13 node vcm cap_cmim w=3.5u l=3.5u
XWB b 0 cparasitic c=30f
XWN node 0 cparasitic c=120f
.ends band_load
xload1 B1 P1 VCM band_load
XRST1 VRST RSTH P1 0 sg13_lv_nmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u

* the other bands are held at vcm with their real loads
xband2 VCM VCM B2 SV SVN BC BB vdd 0 band_switch
xband3 VCM VCM B3 SV SVN BC BB vdd 0 band_switch
xband4 VCM VCM B4 SV SVN BC BB vdd 0 band_switch
xband5 VCM VCM B5 SV SVN BC BB vdd 0 band_switch
xband6 VCM VCM B6 SV SVN BC BB vdd 0 band_switch
xband7 VCM VCM B7 SV SVN BC BB vdd 0 band_switch
xload2 B2 P2 VCM band_load
xload3 B3 P3 VCM band_load
xload4 B4 P4 VCM band_load
xload5 B5 P5 VCM band_load
xload6 B6 P6 VCM band_load
xload7 B7 P7 VCM band_load
XRST2 VRST RSTH P2 0 sg13_lv_nmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
XRST3 VRST RSTH P3 0 sg13_lv_nmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
XRST4 VRST RSTH P4 0 sg13_lv_nmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
XRST5 VRST RSTH P5 0 sg13_lv_nmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
XRST6 VRST RSTH P6 0 sg13_lv_nmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
XRST7 VRST RSTH P7 0 sg13_lv_nmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
XRST0 VRST RSTH P0 0 sg13_lv_nmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
XWP0 P0 0 cparasitic c=475f

* test line with the four p-node test units
XUT1 P0 T cap_cmim w=3.5u l=3.5u
XUT2 P0 T cap_cmim w=3.5u l=3.5u
XUT3 P0 T cap_cmim w=3.5u l=3.5u
XUT4 P0 T cap_cmim w=3.5u l=3.5u
XWT T 0 cparasitic c=28f

* whole macro with 0.4 V on every band, for the test line disturbance in normal mode
vvcm2 vcm2_src 0 0.6
rvcm2 vcm2_src VCM2 20
vvrst2 vrst2_src 0 0.85
rvrst2 vrst2_src VRST2 20
rclk2 clk_src CLK2 500
rtest2 test_src TEST2 500
rtvt2 tvt_src TVT2 500
vhigh high_src 0 1.0
rh0 high_src H0 500
rh1 high_src H1 500
rh2 high_src H2 500
rh3 high_src H3 500
rh4 high_src H4 500
rh5 high_src H5 500
rh6 high_src H6 500
rh7 high_src H7 500
xmac H0 H1 H2 H3 H4 H5 H6 H7 VCM2 VRST2 TVT2 TEST2 CLK2 F0 F1 F2 F3 vdd 0 nensign
XCF0 F0 0 cparasitic c=5f
XCF1 F1 0 cparasitic c=5f
XCF2 F2 0 cparasitic c=5f
XCF3 F3 0 cparasitic c=5f

.control
save VIN0 B0 vsense#branch B1 VCM RSTH vdd xmac.T VCM2 xmac.EVAL
tran 10p 97.6n uic
let ron_worst = 0
let res_worst = 0
meas tran vddv find v(vdd) at=1n
let hv = vddv/2
let k = 2
while k < 19
  let tm = 5n*(k+1)+0.4n
  meas tran va find v(VIN0) at=$&tm
  meas tran vb find v(B0) at=$&tm
  meas tran ib find i(vsense) at=$&tm
  let ron = abs((vb-va)/ib)
  echo "level $&va on-resistance $&ron"
  if ron > ron_worst
    let ron_worst = ron
  end
  let tf = 5n*k+1.5n
  meas tran trst when v(RSTH)=$&vddv fall=1 td=$&tf
  meas tran vband find v(B1) at=$&trst
  meas tran vref find v(VCM) at=$&trst
  let res = abs(vband-vref)
  if res > res_worst
    let res_worst = res
  end
  let k = k+1
end
let residual = 12*res_worst
let tdev = abs(v(xmac.T)-v(VCM2))
let line_worst = 0
let k = 2
while k < 19
  let tf = 5n*k+1.5n
  meas tran tev1 when v(xmac.EVAL)=$&hv rise=1 td=$&tf
  meas tran tev2 when v(xmac.EVAL)=$&hv fall=1 td=$&tev1
  meas tran dev max tdev from=$&tev1 to=$&tev2
  if dev > line_worst
    let line_worst = dev
  end
  let k = k+1
end
let t_line = 1000*line_worst
echo "ron_max_ohm = $&ron_worst"
echo "residual_units = $&residual"
echo "t_line_mv = $&t_line"
.endc
.end
