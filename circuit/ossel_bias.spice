.subckt ossel_bias VDD VSS TRIM3 TRIM2 TRIM1 TRIM0 VB
* ladder unit, 12 um bar at w = 1 um, about 3.1 kohm
.param lu=12u

* lbase alone moves the code range, about 1.7 mV of VB(1000) per um at tt, steps unchanged;
* 50.5 um centres code 1000 on the best bias with the LO on (doc/bias.rst)
.param lbase=50.5u

* the ptat to ctat mix: lref sets the beta multiplier, lc the threshold-tracking part;
* chosen so that code 1000 sits as far from the best bias at slow as at fast
.param lref=45u
.param lc=95u

* beta multiplier, ptat, weak inversion
xmp1 pg pg VDD VDD sg13_lv_pmos w=8u l=2u ng=2 $ l = 2 um for mirror accuracy at low Vds; 4 um fingers, interleaved with xmp2 to xmp4
xmp2 n1 pg VDD VDD sg13_lv_pmos w=8u l=2u ng=2 $ 1:1 with xmp1
xmn1 n1 n1 VSS VSS sg13_lv_nmos w=10u l=0.13u ng=1 $ one 10 um finger, weak inversion at 2.4 uA, 1.3 um2 of gate for matching
xmn2 pg n1 ns VSS sg13_lv_nmos w=80u l=0.13u ng=8 $ 8:1 to xmn1, n*Vt*ln(8) across R_ref; l = 0.13 um: higher threshold, less leakage with the loop off
xrref1 ns nr1 VSS rppd w=1u l=lref b=0 $ r_ref in three bars: n*Vt*ln(8)/R_ref is I_P, 2.4 uA at tt
xrref2 nr1 nr2 VSS rppd w=1u l=lref b=0 $ as xrref1
xrref3 nr2 VSS VSS rppd w=1u l=lref b=0 $ as xrref1

* start-up: sense and injector
xmps snb pg VDD VDD sg13_lv_pmos w=16u l=2u ng=2 $ twice the loop current, beats xmns once the loop runs
xmns snb VDD VSS VSS sg13_lv_nmos w=0.15u l=20u $ weak pull-down, snb low only with no loop current
xmjip sn snb VDD VDD sg13_lv_pmos w=1u l=0.13u $ inverter pull-up, smallest practical
xmjin sn snb VSS VSS sg13_lv_nmos w=0.15u l=1u $ weak pull-down: high threshold, injector acts only near zero current
xmst pg sn n1 VSS sg13_lv_nmos w=1u l=0.5u $ injector, starts the loop within 0.1 us

* threshold-tracking current, Vgs of a cell-like device over R_c
xmp4 u pg VDD VDD sg13_lv_pmos w=8u l=2u ng=2 $ copy of I_P for the threshold stack
xms u u uc VSS sg13_lv_nmos w=16u l=1u ng=2 $ level shift, l = 1 um to match xmd; two 8 um fingers, interleaved with xmd
xmc uc uc VSS VSS sg13_lv_nmos w=8u l=0.13u ng=4 $ cell-like: 2 um fingers at L = 0.13 um as in the cells, its Vgs sets I_C
xmd dd u w VSS sg13_lv_nmos w=16u l=1u ng=2 $ matched to xms, copies Vgs(xmc) onto R_c
xrc1 w nc1 VSS rppd w=1u l=lc b=0 $ r_c in four bars: Vgs(xmc)/R_c is I_C, 3.6 uA at tt
xrc2 nc1 nc2 VSS rppd w=1u l=lc b=0 $ as xrc1
xrc3 nc2 nc3 VSS rppd w=1u l=lc b=0 $ as xrc1
xrc4 nc3 VSS VSS rppd w=1u l=lc b=0 $ as xrc1
xmp5 dd dd VDD VDD sg13_lv_pmos w=16u l=2u ng=2 $ takes I_C, mirrored 1:1 by xmp6; 8 um fingers keep Vdsat low

* replica, same L and finger width as the cells, about 0.4 uA a finger
xmp3 VB pg VDD VDD sg13_lv_pmos w=8u l=2u ng=2 $ I_P into the replica
xmp6 VB dd VDD VDD sg13_lv_pmos w=16u l=2u ng=2 $ I_C into the replica
xmr VB VB src VSS sg13_lv_nmos w=32u l=0.13u ng=16 $ 16 fingers of 2 um like an end cell; Vgs 0.38 V at tt leaves room for R_base
xcvb VB VSS cap_cmim w=25u l=25u $ 1 pF: pole near 4 MHz against the 43 kohm source

* ladder under the replica's source, lsb next to VSS so the switches keep gate drive at 1.08 V
* switch widths scale with their segments for the same R_on/R
xrb src a3 VSS rppd w=1u l=lbase b=0 $ r_base, one bar: sets the centre of the range
xr3_0 a3 a3_1 VSS rppd w=1u l=lu b=0 $ unit bar
xr3_1 a3_1 a3_2 VSS rppd w=1u l=lu b=0 $ unit bar
xr3_2 a3_2 a3_3 VSS rppd w=1u l=lu b=0 $ unit bar
xr3_3 a3_3 a3_4 VSS rppd w=1u l=lu b=0 $ unit bar
xr3_4 a3_4 a3_5 VSS rppd w=1u l=lu b=0 $ unit bar
xr3_5 a3_5 a3_6 VSS rppd w=1u l=lu b=0 $ unit bar
xr3_6 a3_6 a3_7 VSS rppd w=1u l=lu b=0 $ unit bar
xr3_7 a3_7 a2 VSS rppd w=1u l=lu b=0 $ unit bar
xr2_0 a2 a2_1 VSS rppd w=1u l=lu b=0 $ unit bar
xr2_1 a2_1 a2_2 VSS rppd w=1u l=lu b=0 $ unit bar
xr2_2 a2_2 a2_3 VSS rppd w=1u l=lu b=0 $ unit bar
xr2_3 a2_3 a1 VSS rppd w=1u l=lu b=0 $ unit bar
xr1_0 a1 a1_1 VSS rppd w=1u l=lu b=0 $ unit bar
xr1_1 a1_1 a0 VSS rppd w=1u l=lu b=0 $ unit bar
xr0_0 a0 VSS VSS rppd w=1u l=lu b=0 $ unit bar, one lsb step
xrdl VSS VSS VSS rppd w=1u l=lu b=0 $ end dummies of the bar row, both heads on VSS
xrdr VSS VSS VSS rppd w=1u l=lu b=0 $ as xrdl
xs3 a3 g3 a2 VSS sg13_lv_nmos w=3u l=0.13u ng=1 $ as wide as xs2: its source sits highest, so its R_on is the largest share
xs2 a2 g2 a1 VSS sg13_lv_nmos w=3u l=0.13u ng=1 $ 3 um for 4 units
xs1 a1 g1 a0 VSS sg13_lv_nmos w=6u l=0.13u ng=1 $ 6 um for 2 units
xs0 a0 g0 VSS VSS sg13_lv_nmos w=12u l=0.13u ng=2 $ 12 um for 1 unit, two 6 um fingers

* code inverters, TRIM high opens the switch
xi3p g3 TRIM3 VDD VDD sg13_lv_pmos w=1u l=0.13u $ static load, smallest practical inverter
xi3n g3 TRIM3 VSS VSS sg13_lv_nmos w=0.5u l=0.13u $ half of xi3p: nmos drives twice as hard
xi2p g2 TRIM2 VDD VDD sg13_lv_pmos w=1u l=0.13u $ as xi3p
xi2n g2 TRIM2 VSS VSS sg13_lv_nmos w=0.5u l=0.13u $ as xi3n
xi1p g1 TRIM1 VDD VDD sg13_lv_pmos w=1u l=0.13u $ as xi3p
xi1n g1 TRIM1 VSS VSS sg13_lv_nmos w=0.5u l=0.13u $ as xi3n
xi0p g0 TRIM0 VDD VDD sg13_lv_pmos w=1u l=0.13u $ as xi3p
xi0n g0 TRIM0 VSS VSS sg13_lv_nmos w=0.5u l=0.13u $ as xi3n
.ends ossel_bias
