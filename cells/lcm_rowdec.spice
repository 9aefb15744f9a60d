* ==============================================================================
* lcm_rowdec.spice  row decoder and wordline drivers
* ==============================================================================

* ------------------------------------------------------------------------------
* One row: NOR3 row gate, two-inverter driver, power-down clamp
* ------------------------------------------------------------------------------
.subckt lcm_rowdec_row H L EN WL PDS VDDP VSS
xph  n1  H   VDDP VDDP sg13_lv_pmos w=1.5u l=0.13u as=0.51p ad=0.51p ps=3.68u pd=3.68u   $ 3-stack pulls sel up, 1.5u keeps H and L lines light
xpl  n2  L   n1   VDDP sg13_lv_pmos w=1.5u l=0.13u as=0.51p ad=0.51p ps=3.68u pd=3.68u   $ as xph
xpe  sel EN  n2   VDDP sg13_lv_pmos w=1.5u l=0.13u as=0.51p ad=0.51p ps=3.68u pd=3.68u   $ WLENB arrives last, so it sits next to the output
xnh  sel H   VSS  VSS  sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u $ deselects in the low phase only
xnl  sel L   VSS  VSS  sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u $ as xnh
xne  sel EN  VSS  VSS  sg13_lv_nmos w=1u   l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u   $ turns the row off at CLK falling, before precharge
xn1  wlb sel VSS  VSS  sg13_lv_nmos w=1.2u l=0.13u as=0.408p ad=0.408p ps=3.08u pd=3.08u $ skewed for the rising wordline
xp1  wlb sel VDDP VDDP sg13_lv_pmos w=1u   l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u   $ falling wordline, before precharge
xp2  WL  wlb VDDP VDDP sg13_lv_pmos w=4u   l=0.13u as=1.36p ad=1.36p ps=8.68u pd=8.68u   $ 45 fF wordline to 50% in about 0.1 ns at ss_cold
xn2  WL  wlb VSS  VSS  sg13_lv_nmos w=2u   l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u   $ wordline off before precharge starts
xcl  WL  PDS VSS  VSS  sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u $ holds only leakage, VDDP is off
.ends lcm_rowdec_row

* ------------------------------------------------------------------------------
* Predecoder gate, active-low output
* ------------------------------------------------------------------------------
.subckt lcm_rowdec_nand2 A B Y VDDP VSS
xpa  Y  A  VDDP VDDP sg13_lv_pmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u $ deselect edge, low phase only
xpb  Y  B  VDDP VDDP sg13_lv_pmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u $ as xpa
xna  Y  A  n1   VSS  sg13_lv_nmos w=0.8u l=0.13u as=0.272p ad=0.272p ps=2.28u pd=2.28u $ 2-stack selects 4 row gates and 50 um of wire within the setup time
xnb  n1 B  VSS  VSS  sg13_lv_nmos w=0.8u l=0.13u as=0.272p ad=0.272p ps=2.28u pd=2.28u $ as xna
.ends lcm_rowdec_nand2

* ------------------------------------------------------------------------------
* Decoder
* ------------------------------------------------------------------------------
.subckt lcm_rowdec AL0 AL1 AL2 AL3 WLENB PDS WL0 WL1 WL2 WL3 WL4 WL5 WL6 WL7
+ WL8 WL9 WL10 WL11 WL12 WL13 WL14 WL15 WLR VDDP VSS

* address complements
xpb0 ab0 AL0 VDDP VDDP sg13_lv_pmos w=0.75u l=0.13u as=0.255p ad=0.255p ps=2.18u pd=2.18u $ two predecoder inputs and wire
xnb0 ab0 AL0 VSS  VSS  sg13_lv_nmos w=0.5u  l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u   $ as xpb0
xpb1 ab1 AL1 VDDP VDDP sg13_lv_pmos w=0.75u l=0.13u as=0.255p ad=0.255p ps=2.18u pd=2.18u $ as xpb0
xnb1 ab1 AL1 VSS  VSS  sg13_lv_nmos w=0.5u  l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u   $ as xpb0
xpb2 ab2 AL2 VDDP VDDP sg13_lv_pmos w=0.75u l=0.13u as=0.255p ad=0.255p ps=2.18u pd=2.18u $ as xpb0
xnb2 ab2 AL2 VSS  VSS  sg13_lv_nmos w=0.5u  l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u   $ as xpb0
xpb3 ab3 AL3 VDDP VDDP sg13_lv_pmos w=0.75u l=0.13u as=0.255p ad=0.255p ps=2.18u pd=2.18u $ as xpb0
xnb3 ab3 AL3 VSS  VSS  sg13_lv_nmos w=0.5u  l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u   $ as xpb0

* low predecoder, AL1 AL0
xlo0 ab1 ab0 lo0 VDDP VSS lcm_rowdec_nand2
xlo1 ab1 AL0 lo1 VDDP VSS lcm_rowdec_nand2
xlo2 AL1 ab0 lo2 VDDP VSS lcm_rowdec_nand2
xlo3 AL1 AL0 lo3 VDDP VSS lcm_rowdec_nand2

* high predecoder, AL3 AL2
xhi0 ab3 ab2 hi0 VDDP VSS lcm_rowdec_nand2
xhi1 ab3 AL2 hi1 VDDP VSS lcm_rowdec_nand2
xhi2 AL3 ab2 hi2 VDDP VSS lcm_rowdec_nand2
xhi3 AL3 AL2 hi3 VDDP VSS lcm_rowdec_nand2

* predecoded lines and enable, wire along the row gates
cw_lo0   lo0   VSS 10f  $ 50 um, 0.2 fF/um
cw_lo1   lo1   VSS 10f  $ 50 um, 0.2 fF/um
cw_lo2   lo2   VSS 10f  $ 50 um, 0.2 fF/um
cw_lo3   lo3   VSS 10f  $ 50 um, 0.2 fF/um
cw_hi0   hi0   VSS 10f  $ 50 um, 0.2 fF/um
cw_hi1   hi1   VSS 10f  $ 50 um, 0.2 fF/um
cw_hi2   hi2   VSS 10f  $ 50 um, 0.2 fF/um
cw_hi3   hi3   VSS 10f  $ 50 um, 0.2 fF/um
cw_wlenb WLENB VSS 12f  $ 60 um, 0.2 fF/um

* rows
xr0  hi0 lo0 WLENB WL0  PDS VDDP VSS lcm_rowdec_row
xr1  hi0 lo1 WLENB WL1  PDS VDDP VSS lcm_rowdec_row
xr2  hi0 lo2 WLENB WL2  PDS VDDP VSS lcm_rowdec_row
xr3  hi0 lo3 WLENB WL3  PDS VDDP VSS lcm_rowdec_row
xr4  hi1 lo0 WLENB WL4  PDS VDDP VSS lcm_rowdec_row
xr5  hi1 lo1 WLENB WL5  PDS VDDP VSS lcm_rowdec_row
xr6  hi1 lo2 WLENB WL6  PDS VDDP VSS lcm_rowdec_row
xr7  hi1 lo3 WLENB WL7  PDS VDDP VSS lcm_rowdec_row
xr8  hi2 lo0 WLENB WL8  PDS VDDP VSS lcm_rowdec_row
xr9  hi2 lo1 WLENB WL9  PDS VDDP VSS lcm_rowdec_row
xr10 hi2 lo2 WLENB WL10 PDS VDDP VSS lcm_rowdec_row
xr11 hi2 lo3 WLENB WL11 PDS VDDP VSS lcm_rowdec_row
xr12 hi3 lo0 WLENB WL12 PDS VDDP VSS lcm_rowdec_row
xr13 hi3 lo1 WLENB WL13 PDS VDDP VSS lcm_rowdec_row
xr14 hi3 lo2 WLENB WL14 PDS VDDP VSS lcm_rowdec_row
xr15 hi3 lo3 WLENB WL15 PDS VDDP VSS lcm_rowdec_row

* replica row, always selected
xrr  VSS VSS WLENB WLR  PDS VDDP VSS lcm_rowdec_row
xrl  VSS WLR VSS VSS sg13_lv_nmos w=6.4u l=0.13u ng=32 as=1.1p ad=1.1p ps=20u pd=20u $ 32 access gates of 0.2u, as a real wordline
cw_wlr WLR VSS 26f      $ 130 um, 0.2 fF/um

.ends lcm_rowdec
