.subckt ossel_bias VDD VSS TRIM3 TRIM2 TRIM1 TRIM0 VB
* ladder unit, 16 um bar at w = 1 um, about 4.2 kohm
.param lu=16u

* lbase alone moves the code range: 1.37 mV of VB(1000) per um at tt, steps unchanged;
* 120 um puts code 1000 at the best bias with the LO on (0.62 V at tt)
.param lbase=120u

* the ptat to ctat mix: lref sets the beta multiplier, lc the threshold-tracking part;
* chosen so the step is the same at tt, slow and fast
.param lref=60.8u
.param lc=98.8u

* beta multiplier, ptat, weak inversion
xmp1 pg pg VDD VDD sg13_lv_pmos w=8u l=2u ng=4 $ l = 2 um for mirror accuracy at low Vds; 2 um fingers, interleaved with xmp2 to xmp4
xmp2 n1 pg VDD VDD sg13_lv_pmos w=8u l=2u ng=4 $ 1:1 with xmp1
xmn1 n1 n1 VSS VSS sg13_lv_nmos w=12u l=0.13u ng=8 $ 8 fingers of 1.5 um, weak inversion at 1.8 uA
xmn2 pg n1 ns VSS sg13_lv_nmos w=96u l=0.13u ng=64 $ 8:1 to xmn1, n*Vt*ln(8) across R_ref; l = 0.13 um leaks less than 1 um at fast
xrref1 ns nr1 VSS rppd w=1u l=lref b=0
xrref2 nr1 nr2 VSS rppd w=1u l=lref b=0
xrref3 nr2 VSS VSS rppd w=1u l=lref b=0

* start-up: sense and injector
xmps snb pg VDD VDD sg13_lv_pmos w=16u l=2u ng=4 $ twice the loop current, beats xmns once the loop runs
xmns snb VDD VSS VSS sg13_lv_nmos w=0.15u l=20u $ weak pull-down, snb low only with no loop current
xmjip sn snb VDD VDD sg13_lv_pmos w=1u l=0.13u
xmjin sn snb VSS VSS sg13_lv_nmos w=0.15u l=1u $ weak pull-down: high threshold, injector acts only near zero current
xmst pg sn n1 VSS sg13_lv_nmos w=1u l=0.5u $ injector, starts the loop within 0.1 us

* threshold-tracking current, Vgs of a cell-like device over R_c
xmp4 u pg VDD VDD sg13_lv_pmos w=8u l=2u ng=4 $ copy of I_P for the threshold stack
xms u u uc VSS sg13_lv_nmos w=20u l=1u ng=4 $ level shift, l = 1 um to match xmd
xmc uc uc VSS VSS sg13_lv_nmos w=36u l=0.13u ng=24 $ cell-like, 1.5 um fingers at L = 0.13 um
xmd dd u w VSS sg13_lv_nmos w=20u l=1u ng=4 $ matched to xms, copies Vgs(xmc) onto R_c
xrc1 w nc1 VSS rppd w=1u l=lc b=0
xrc2 nc1 nc2 VSS rppd w=1u l=lc b=0
xrc3 nc2 nc3 VSS rppd w=1u l=lc b=0
xrc4 nc3 VSS VSS rppd w=1u l=lc b=0
xmp5 dd dd VDD VDD sg13_lv_pmos w=16u l=2u ng=4 $ takes I_C, mirrored 1:1 by xmp6

* replica, same L and finger width as the cells, about 25 nA a finger
xmp3 VB pg VDD VDD sg13_lv_pmos w=8u l=2u ng=4 $ I_P into the replica
xmp6 VB dd VDD VDD sg13_lv_pmos w=16u l=2u ng=4 $ I_C into the replica
xmr VB VB src VSS sg13_lv_nmos w=288u l=0.13u ng=192 $ low density, Vgs 0.28 V leaves room for R_base
xcvb VB VSS cap_cmim w=25u l=25u $ 1 pF: pole near 3 MHz against the 60 kohm source

* ladder under the replica's source, lsb next to VSS so the switches keep gate drive at 1.08 V
* switch widths scale with their segments for the same R_on/R
xrb src a3 VSS rppd w=1u l=lbase b=0
xr3_0 a3 a3_1 VSS rppd w=1u l=lu b=0
xr3_1 a3_1 a3_2 VSS rppd w=1u l=lu b=0
xr3_2 a3_2 a3_3 VSS rppd w=1u l=lu b=0
xr3_3 a3_3 a3_4 VSS rppd w=1u l=lu b=0
xr3_4 a3_4 a3_5 VSS rppd w=1u l=lu b=0
xr3_5 a3_5 a3_6 VSS rppd w=1u l=lu b=0
xr3_6 a3_6 a3_7 VSS rppd w=1u l=lu b=0
xr3_7 a3_7 a2 VSS rppd w=1u l=lu b=0
xr2_0 a2 a2_1 VSS rppd w=1u l=lu b=0
xr2_1 a2_1 a2_2 VSS rppd w=1u l=lu b=0
xr2_2 a2_2 a2_3 VSS rppd w=1u l=lu b=0
xr2_3 a2_3 a1 VSS rppd w=1u l=lu b=0
xr1_0 a1 a1_1 VSS rppd w=1u l=lu b=0
xr1_1 a1_1 a0 VSS rppd w=1u l=lu b=0
xr0_0 a0 VSS VSS rppd w=1u l=lu b=0
xrdl VSS VSS VSS rppd w=1u l=lu b=0 $ end dummies of the bar row, both heads on VSS
xrdr VSS VSS VSS rppd w=1u l=lu b=0
xs3 a3 g3 a2 VSS sg13_lv_nmos w=3u l=0.13u ng=2 $ as wide as xs2: its source sits highest, so its R_on is the largest share
xs2 a2 g2 a1 VSS sg13_lv_nmos w=3u l=0.13u ng=2
xs1 a1 g1 a0 VSS sg13_lv_nmos w=6u l=0.13u ng=4
xs0 a0 g0 VSS VSS sg13_lv_nmos w=12u l=0.13u ng=8

* code inverters, TRIM high opens the switch
xi3p g3 TRIM3 VDD VDD sg13_lv_pmos w=1u l=0.13u $ static load, smallest practical inverter
xi3n g3 TRIM3 VSS VSS sg13_lv_nmos w=0.5u l=0.13u
xi2p g2 TRIM2 VDD VDD sg13_lv_pmos w=1u l=0.13u
xi2n g2 TRIM2 VSS VSS sg13_lv_nmos w=0.5u l=0.13u
xi1p g1 TRIM1 VDD VDD sg13_lv_pmos w=1u l=0.13u
xi1n g1 TRIM1 VSS VSS sg13_lv_nmos w=0.5u l=0.13u
xi0p g0 TRIM0 VDD VDD sg13_lv_pmos w=1u l=0.13u
xi0n g0 TRIM0 VSS VSS sg13_lv_nmos w=0.5u l=0.13u
.ends ossel_bias
