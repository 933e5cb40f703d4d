* clock_buffer

.subckt clock_buffer inp inn clk_out tail_bias run run_b VDD VSS

* gain stage on ring stage 4
* Each input drives exactly two 4 um / 0.13 um gates with their sources on tail_gain, the load
* that the ring copies as dummies on stages 1 to 3. Keep these four devices as they are.
XTAIL_gain tail_gain tail_bias foot_gain VSS sg13_lv_nmos w=64u l=1u ng=16 ad=12.16p as=13.36p pd=70.08u ps=78.68u $ sixteen mirror units, 200 uA
XCUT_gain foot_gain run VSS VSS sg13_lv_nmos w=16u l=0.13u ng=4 ad=3.04p as=4.24p pd=17.52u ps=26.12u $ sleep cut, a few mV at 200 uA
XIN_p1 gain_n inp tail_gain VSS sg13_lv_nmos w=4u l=0.13u ng=2 ad=0.76p as=1.36p pd=4.76u ps=9.36u $ the ring's dummy size
XIN_p2 gain_n inp tail_gain VSS sg13_lv_nmos w=4u l=0.13u ng=2 ad=0.76p as=1.36p pd=4.76u ps=9.36u $ second gate on inp
XIN_n1 gain_p inn tail_gain VSS sg13_lv_nmos w=4u l=0.13u ng=2 ad=0.76p as=1.36p pd=4.76u ps=9.36u $ copy of XIN_p1
XIN_n2 gain_p inn tail_gain VSS sg13_lv_nmos w=4u l=0.13u ng=2 ad=0.76p as=1.36p pd=4.76u ps=9.36u $ copy of XIN_p2

* gain stage loads
* The shared resistor lowers both outputs by about 0.1 V, so that at ff the pairs below pull
* their outputs further down. More shift starves the pair tails at ss_cold.
XRshift VDD gain_top VSS rppd w=2u l=2.5u $ about 390 ohm, 0.08 V at 200 uA
XRload_p gain_top gain_p VSS rppd w=1u l=9.5u $ about 2.5 kohm, 0.5 V of swing when fully steered
XRload_n gain_top gain_n VSS rppd w=1u l=9.5u $ matches XRload_p

* true pair, clk_out follows inp
XTAIL_a tail_a tail_bias foot_a VSS sg13_lv_nmos w=48u l=1u ng=12 ad=9.12p as=10.32p pd=52.56u ps=61.16u $ twelve mirror units, 150 uA for the slew at ss
XCUT_a foot_a run VSS VSS sg13_lv_nmos w=12u l=0.13u ng=3 ad=2.88p as=2.88p pd=17.44u ps=17.44u $ sleep cut, a few mV at 150 uA
XPAIR_a1 mirror_a gain_n tail_a VSS sg13_lv_nmos w=4u l=0.13u ng=2 ad=0.76p as=1.36p pd=4.76u ps=9.36u $ wide for a low Vgs, which leaves the tail headroom
XPAIR_a2 pair_a gain_p tail_a VSS sg13_lv_nmos w=4u l=0.13u ng=2 ad=0.76p as=1.36p pd=4.76u ps=9.36u $ matches XPAIR_a1
XMIR_a1 mirror_a mirror_a VDD VDD sg13_lv_pmos w=4u l=0.13u ng=2 ad=0.76p as=1.36p pd=4.76u ps=9.36u $ mirror pole well above 2.6 GHz
XMIR_a2 pair_a mirror_a VDD VDD sg13_lv_pmos w=4u l=0.13u ng=2 ad=0.76p as=1.36p pd=4.76u ps=9.36u $ 1:1 copy
XPARK_a1 mirror_a run VDD VDD sg13_lv_pmos w=0.3u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u $ park only, minimum load
XPARK_a2 pair_a run VDD VDD sg13_lv_pmos w=0.3u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u $ park only, minimum load

* true chain
XINV1_aN a1 pair_a VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u $ small load on the pair output
XINV1_aP a1 pair_a VDD VDD sg13_lv_pmos w=3u l=0.13u ng=3 ad=0.72p as=0.72p pd=5.44u ps=5.44u $ trip point raised toward the middle of the pair's swing
XINV2_aN a2 a1 VSS VSS sg13_lv_nmos w=2u l=0.13u ng=2 ad=0.38p as=0.68p pd=2.76u ps=5.36u $ steps up from XINV1 and carries the restore
XINV2_aP a2 a1 VDD VDD sg13_lv_pmos w=4u l=0.13u ng=4 ad=0.76p as=1.06p pd=5.52u ps=8.12u $ 2:1 for equal edges
XINV3_aN clk_out a2 VSS VSS sg13_lv_nmos w=2.3u l=0.13u ng=2 ad=0.437p as=0.782p pd=3.06u ps=5.96u $ drives the flop clock pin and 10 fF of wire
XINV3_aP clk_out a2 VDD VDD sg13_lv_pmos w=4u l=0.13u ng=4 ad=0.76p as=1.06p pd=5.52u ps=8.12u $ under 2:1, which centres the duty over corners

* complement pair, gain outputs swapped
XTAIL_b tail_b tail_bias foot_b VSS sg13_lv_nmos w=48u l=1u ng=12 ad=9.12p as=10.32p pd=52.56u ps=61.16u $ copy of XTAIL_a
XCUT_b foot_b run VSS VSS sg13_lv_nmos w=12u l=0.13u ng=3 ad=2.88p as=2.88p pd=17.44u ps=17.44u $ copy of XCUT_a
XPAIR_b1 mirror_b gain_p tail_b VSS sg13_lv_nmos w=4u l=0.13u ng=2 ad=0.76p as=1.36p pd=4.76u ps=9.36u $ copy of XPAIR_a1
XPAIR_b2 pair_b gain_n tail_b VSS sg13_lv_nmos w=4u l=0.13u ng=2 ad=0.76p as=1.36p pd=4.76u ps=9.36u $ copy of XPAIR_a2
XMIR_b1 mirror_b mirror_b VDD VDD sg13_lv_pmos w=4u l=0.13u ng=2 ad=0.76p as=1.36p pd=4.76u ps=9.36u $ copy of XMIR_a1
XMIR_b2 pair_b mirror_b VDD VDD sg13_lv_pmos w=4u l=0.13u ng=2 ad=0.76p as=1.36p pd=4.76u ps=9.36u $ copy of XMIR_a2
XPARK_b1 mirror_b run VDD VDD sg13_lv_pmos w=0.3u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u $ park only, minimum load
XPARK_b2 pair_b run VDD VDD sg13_lv_pmos w=0.3u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u $ park only, minimum load

* complement chain
* The last stage drives only clk_b. Keep it so that a2 and b2 carry equal loads.
XINV1_bN b1 pair_b VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u $ copy of XINV1_aN
XINV1_bP b1 pair_b VDD VDD sg13_lv_pmos w=3u l=0.13u ng=3 ad=0.72p as=0.72p pd=5.44u ps=5.44u $ copy of XINV1_aP
XINV2_bN b2 b1 VSS VSS sg13_lv_nmos w=2u l=0.13u ng=2 ad=0.38p as=0.68p pd=2.76u ps=5.36u $ copy of XINV2_aN
XINV2_bP b2 b1 VDD VDD sg13_lv_pmos w=4u l=0.13u ng=4 ad=0.76p as=1.06p pd=5.52u ps=8.12u $ copy of XINV2_aP
XINV3_bN clk_b b2 VSS VSS sg13_lv_nmos w=2.3u l=0.13u ng=2 ad=0.437p as=0.782p pd=3.06u ps=5.96u $ copy of XINV3_aN
XINV3_bP clk_b b2 VDD VDD sg13_lv_pmos w=4u l=0.13u ng=4 ad=0.76p as=1.06p pd=5.52u ps=8.12u $ copy of XINV3_aP

* cross-coupled restore, first level
* Keep these stacks at about a third of XINV1, because stronger ones hold a1 and b1 latched at
* ss_cold at 2.6 GHz. The second level does most of the restoring.
XWP_a1_b1 b1 a1 wp_a1_b1 VDD sg13_lv_pmos w=2u l=0.13u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u $ a third of XINV1 through the stack
XWPS_a1_b1 wp_a1_b1 run_b VDD VDD sg13_lv_pmos w=2u l=0.13u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u $ cut asleep, with a1 and b1 both low
XWN_a1_b1 b1 a1 wn_a1_b1 VSS sg13_lv_nmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u $ a third of XINV1 through the stack
XWNS_a1_b1 wn_a1_b1 run VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u $ matches the pull-up stack
XWP_b1_a1 a1 b1 wp_b1_a1 VDD sg13_lv_pmos w=2u l=0.13u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u $ copy of XWP_a1_b1
XWPS_b1_a1 wp_b1_a1 run_b VDD VDD sg13_lv_pmos w=2u l=0.13u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u $ copy of XWPS_a1_b1
XWN_b1_a1 a1 b1 wn_b1_a1 VSS sg13_lv_nmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u $ copy of XWN_a1_b1
XWNS_b1_a1 wn_b1_a1 run VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u $ copy of XWNS_a1_b1

* cross-coupled restore, second level
XWP_a2_b2 b2 a2 wp_a2_b2 VDD sg13_lv_pmos w=4u l=0.13u ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u $ half of XINV2 through the stack, which holds duty at ff_hot
XWPS_a2_b2 wp_a2_b2 run_b VDD VDD sg13_lv_pmos w=4u l=0.13u ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u $ matches the pull-down stack
XWN_a2_b2 b2 a2 wn_a2_b2 VSS sg13_lv_nmos w=2u l=0.13u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u $ half of XINV2 through the stack
XWNS_a2_b2 wn_a2_b2 run VSS VSS sg13_lv_nmos w=2u l=0.13u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u $ cut asleep, with a2 and b2 both high
XWP_b2_a2 a2 b2 wp_b2_a2 VDD sg13_lv_pmos w=4u l=0.13u ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u $ copy of XWP_a2_b2
XWPS_b2_a2 wp_b2_a2 run_b VDD VDD sg13_lv_pmos w=4u l=0.13u ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u $ copy of XWPS_a2_b2
XWN_b2_a2 a2 b2 wn_b2_a2 VSS sg13_lv_nmos w=2u l=0.13u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u $ copy of XWN_a2_b2
XWNS_b2_a2 wn_b2_a2 run VSS VSS sg13_lv_nmos w=2u l=0.13u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u $ copy of XWNS_a2_b2

.ends clock_buffer
