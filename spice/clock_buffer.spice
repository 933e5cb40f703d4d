* clock_buffer

.subckt clock_buffer inp inn clk_out tail_bias run run_b VDD VSS

* true pair, clk_out follows inp
XTAIL_a tail_a tail_bias VSS VSS sg13_lv_nmos w=64u l=1u ng=16 ad=10.88p as=11.56p pd=80.32u ps=85.68u $ sixteen tail units, 200 uA
XIN_a1 mirror_a inn tail_a VSS sg13_lv_nmos w=4u l=0.13u ng=2 ad=0.76p as=1.36p pd=4.76u ps=9.36u $ wide for a low Vgs, which leaves the tail headroom
XIN_a2 pair_a inp tail_a VSS sg13_lv_nmos w=4u l=0.13u ng=2 ad=0.76p as=1.36p pd=4.76u ps=9.36u $ matches XIN_a1
XMIR_a1 mirror_a mirror_a VDD VDD sg13_lv_pmos w=4u l=0.13u ng=2 ad=0.76p as=1.36p pd=4.76u ps=9.36u $ mirror pole well above 2 GHz at 200 uA
XMIR_a2 pair_a mirror_a VDD VDD sg13_lv_pmos w=4u l=0.13u ng=2 ad=0.76p as=1.36p pd=4.76u ps=9.36u $ 1:1 copy
XPARK_a1 mirror_a run VDD VDD sg13_lv_pmos w=0.3u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u $ park only, minimum load
XPARK_a2 pair_a run VDD VDD sg13_lv_pmos w=0.3u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u $ park only, minimum load

* true chain
XINV1_aN a1 pair_a VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u $ small load on the pair output
XINV1_aP a1 pair_a VDD VDD sg13_lv_pmos w=3.5u l=0.13u ng=1 ad=1.19p as=1.19p pd=7.68u ps=7.68u $ high trip point offsets the pair's slow falling edge
XINV2_aN a2 a1 VSS VSS sg13_lv_nmos w=2u l=0.13u ng=2 ad=0.38p as=0.68p pd=2.76u ps=5.36u $ steps up from XINV1 to XINV3
XINV2_aP a2 a1 VDD VDD sg13_lv_pmos w=4u l=0.13u ng=2 ad=0.76p as=1.36p pd=4.76u ps=9.36u $ 2:1 for equal edges
XINV3_aN clk_out a2 VSS VSS sg13_lv_nmos w=4u l=0.13u ng=4 ad=0.76p as=1.06p pd=5.52u ps=8.12u $ drives the flop clock pin and 10 fF of wire
XINV3_aP clk_out a2 VDD VDD sg13_lv_pmos w=8u l=0.13u ng=4 ad=1.52p as=2.12p pd=9.52u ps=14.12u $ 2:1 for equal edges

* complement pair, inputs swapped
XTAIL_b tail_b tail_bias VSS VSS sg13_lv_nmos w=64u l=1u ng=16 ad=10.88p as=11.56p pd=80.32u ps=85.68u $ copy of XTAIL_a
XIN_b1 mirror_b inp tail_b VSS sg13_lv_nmos w=4u l=0.13u ng=2 ad=0.76p as=1.36p pd=4.76u ps=9.36u $ copy of XIN_a1
XIN_b2 pair_b inn tail_b VSS sg13_lv_nmos w=4u l=0.13u ng=2 ad=0.76p as=1.36p pd=4.76u ps=9.36u $ copy of XIN_a2
XMIR_b1 mirror_b mirror_b VDD VDD sg13_lv_pmos w=4u l=0.13u ng=2 ad=0.76p as=1.36p pd=4.76u ps=9.36u $ copy of XMIR_a1
XMIR_b2 pair_b mirror_b VDD VDD sg13_lv_pmos w=4u l=0.13u ng=2 ad=0.76p as=1.36p pd=4.76u ps=9.36u $ copy of XMIR_a2
XPARK_b1 mirror_b run VDD VDD sg13_lv_pmos w=0.3u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u $ park only, minimum load
XPARK_b2 pair_b run VDD VDD sg13_lv_pmos w=0.3u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u $ park only, minimum load

* complement chain
* The last stage drives only clk_b. Keep it so that a2 and b2 carry equal loads.
XINV1_bN b1 pair_b VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u $ copy of XINV1_aN
XINV1_bP b1 pair_b VDD VDD sg13_lv_pmos w=3.5u l=0.13u ng=1 ad=1.19p as=1.19p pd=7.68u ps=7.68u $ copy of XINV1_aP
XINV2_bN b2 b1 VSS VSS sg13_lv_nmos w=2u l=0.13u ng=2 ad=0.38p as=0.68p pd=2.76u ps=5.36u $ copy of XINV2_aN
XINV2_bP b2 b1 VDD VDD sg13_lv_pmos w=4u l=0.13u ng=2 ad=0.76p as=1.36p pd=4.76u ps=9.36u $ copy of XINV2_aP
XINV3_bN clk_b b2 VSS VSS sg13_lv_nmos w=4u l=0.13u ng=4 ad=0.76p as=1.06p pd=5.52u ps=8.12u $ copy of XINV3_aN
XINV3_bP clk_b b2 VDD VDD sg13_lv_pmos w=8u l=0.13u ng=4 ad=1.52p as=2.12p pd=9.52u ps=14.12u $ copy of XINV3_aP

* cross-coupled restore, first level
* Keep each stack at about half the strength of the inverter that it opposes, because a
* stronger one holds a1 and b1 latched at the slow corners.
XWP_a1_b1 b1 a1 wp_a1_b1 VDD sg13_lv_pmos w=2u l=0.13u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u $ half of XINV1 through the stack
XWPS_a1_b1 wp_a1_b1 run_b VDD VDD sg13_lv_pmos w=2u l=0.13u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u $ cut asleep, with a1 and b1 both low
XWN_a1_b1 b1 a1 wn_a1_b1 VSS sg13_lv_nmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u $ half of XINV1 through the stack
XWNS_a1_b1 wn_a1_b1 run VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u $ matches the pull-up stack
XWP_b1_a1 a1 b1 wp_b1_a1 VDD sg13_lv_pmos w=2u l=0.13u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u $ copy of XWP_a1_b1
XWPS_b1_a1 wp_b1_a1 run_b VDD VDD sg13_lv_pmos w=2u l=0.13u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u $ copy of XWPS_a1_b1
XWN_b1_a1 a1 b1 wn_b1_a1 VSS sg13_lv_nmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u $ copy of XWN_a1_b1
XWNS_b1_a1 wn_b1_a1 run VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u $ copy of XWNS_a1_b1

* cross-coupled restore, second level
XWP_a2_b2 b2 a2 wp_a2_b2 VDD sg13_lv_pmos w=2u l=0.13u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u $ about a quarter of XINV2 through the stack
XWPS_a2_b2 wp_a2_b2 run_b VDD VDD sg13_lv_pmos w=2u l=0.13u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u $ matches the pull-down stack
XWN_a2_b2 b2 a2 wn_a2_b2 VSS sg13_lv_nmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u $ about a quarter of XINV2 through the stack
XWNS_a2_b2 wn_a2_b2 run VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u $ cut asleep, with a2 and b2 both high
XWP_b2_a2 a2 b2 wp_b2_a2 VDD sg13_lv_pmos w=2u l=0.13u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u $ copy of XWP_a2_b2
XWPS_b2_a2 wp_b2_a2 run_b VDD VDD sg13_lv_pmos w=2u l=0.13u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u $ copy of XWPS_a2_b2
XWN_b2_a2 a2 b2 wn_b2_a2 VSS sg13_lv_nmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u $ copy of XWN_a2_b2
XWNS_b2_a2 wn_b2_a2 run VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u $ copy of XWNS_a2_b2

.ends clock_buffer
