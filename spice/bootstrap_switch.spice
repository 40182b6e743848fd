.subckt bootstrap_switch IN OUT ON ONB VDD VSS sw=6u

* switch
XMS IN gate OUT VSS sg13_lv_nmos w={sw} l=0.13u ng=1 ad={sw*0.34u} as={sw*0.34u} pd={2*sw+0.68u} ps={2*sw+0.68u} $ v_gs held near vdd, so r_on hardly moves over the input range

* bootstrap capacitor
* charged to vdd while the switch is off, then stacked on the input, so the gate sits about
* vdd above the input and no device sees much more than vdd
XCB top bottom cap_cmim w=10u l=10u $ 150 fF against about 25 fF on the gate side keeps 85 % of vdd
XMT VDD gate top top sg13_lv_pmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u $ recharges the top plate within the off phase, well on the top plate
XMB bottom ONB VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u $ bottom plate to ground while off

* turn-on
* the pull of xmi starts the loop, xmg then keeps the pmos gate on the input level
XME VDD ON pgate VDD sg13_lv_pmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u $ holds xmp off while off
XMI pgate ON bottom VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u $ start-up pull
XMG pgate gate bottom VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u $ passes the whole input range once the gate is up
XMP gate pgate top top sg13_lv_pmos w=2u l=0.13u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u $ lifts the gate within about 50 ps
XMH bottom gate IN VSS sg13_lv_nmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u $ stacks the capacitor on the input

* turn-off, cascoded so that no device sees the boosted gate against ground
XMD gate VDD mid VSS sg13_lv_nmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u $ gate below 0.1 v within 0.1 ns
XMC mid ONB VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u $ as xmd
.ends bootstrap_switch
