* ==============================================================================
* lcm_bias.spice  comparator bias diode and VBN line
* ==============================================================================
* IBIAS = 10 uA. M8 is two of the comparator's 1.1/0.5 bias units, so every
* M5 unit and M7 unit carries 5 uA.

.subckt lcm_bias IBIAS VBN PDS PDSN VSS

xsw    IBIAS PDSN VBN  VSS sg13_lv_nmos w=8u    l=0.13u as=2.72p  ad=2.72p  ps=16.68u pd=16.68u $ wide, since VGS is only VDD - VBN, about 0.6 V at ss_cold
xm8a   VBN   VBN  VSS  VSS sg13_lv_nmos w=1.1u  l=0.5u  as=0.374p ad=0.374p ps=2.88u  pd=2.88u  $ same unit as M5 and M7
xm8b   VBN   VBN  VSS  VSS sg13_lv_nmos w=1.1u  l=0.5u  as=0.374p ad=0.374p ps=2.88u  pd=2.88u  $ second unit, 10 uA in all
xgnd   VBN   PDS  VSS  VSS sg13_lv_nmos w=0.5u  l=0.13u as=0.17p  ad=0.17p  ps=1.68u  pd=1.68u  $ grounds 16 comparators' gates in power-down

cw_vbn VBN   VSS  32f  $ 160 um at 0.2 fF/um, along 16 columns of 10 um

.ends lcm_bias
