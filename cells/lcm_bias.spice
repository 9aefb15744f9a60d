* ==============================================================================
* lcm_bias.spice  comparator bias, clamp references and VBN line
* ==============================================================================
* IBIAS = 10 uA. M8 is two of the comparator's 1.1/0.5 bias units, so every
* M5 and M7 unit carries 5 uA.

.subckt lcm_bias IBIAS VBN VCL VCH VBS VTR PDS PDSN VDD VSS

* ------------------------------------------------------------------------------
* VBN diode and power-down
* ------------------------------------------------------------------------------
xsw    IBIAS PDSN VBN  VSS sg13_lv_nmos w=8u    l=0.13u as=2.72p  ad=2.72p  ps=16.68u pd=16.68u $ wide, since VGS is only VDD - VBN, about 0.6 V at ss_cold
xm8a   VBN   VBN  VSS  VSS sg13_lv_nmos w=1.1u  l=0.5u  as=0.374p ad=0.374p ps=2.88u  pd=2.88u  $ same unit as M5 and M7
xm8b   VBN   VBN  VSS  VSS sg13_lv_nmos w=1.1u  l=0.5u  as=0.374p ad=0.374p ps=2.88u  pd=2.88u  $ second unit, 10 uA in all
xgnd   VBN   PDS  VSS  VSS sg13_lv_nmos w=0.5u  l=0.13u as=0.17p  ad=0.17p  ps=1.68u  pd=1.68u  $ grounds 16 comparators' gates in power-down

* ------------------------------------------------------------------------------
* Replica of the comparator's diode node D
* ------------------------------------------------------------------------------
* Each branch runs half a mirror device at half the comparator's 10 uA, so
* dl and dh sit at D's balance level over process, supply and temperature.
xpr    vp    vp   VDD  VDD sg13_lv_pmos w=8u    l=0.5u  as=2.72p  ad=2.72p  ps=16.68u pd=16.68u $ 5 uA reference for the VCL source, wide for 0.1 V of compliance
xnr    vp    VBN  VSS  VSS sg13_lv_nmos w=1.1u  l=0.5u  as=0.374p ad=0.374p ps=2.88u  pd=2.88u  $ bias unit, 5 uA
xps    VCL   vp   VDD  VDD sg13_lv_pmos w=8u    l=0.5u  as=2.72p  ad=2.72p  ps=16.68u pd=16.68u $ equal to xpr, 5 uA into VCL
xml    dl    dl   VDD  VDD sg13_lv_pmos w=6u    l=0.3u  as=2.04p  ad=2.04p  ps=12.68u pd=12.68u $ half of M3 at 5 uA
xcnr   VCL   VCL  dl   VSS sg13_lv_nmos w=10u   l=0.13u ng=2 as=1.7p  ad=1.7p   ps=21.36u pd=21.36u $ 20 clamp widths, so a clamp starts at 0.25 uA
xsl1   dl    VBN  VSS  VSS sg13_lv_nmos w=1.1u  l=0.5u  as=0.374p ad=0.374p ps=2.88u  pd=2.88u  $ bias unit, replica current
xsl2   dl    VBN  VSS  VSS sg13_lv_nmos w=1.1u  l=0.5u  as=0.374p ad=0.374p ps=2.88u  pd=2.88u  $ bias unit, the VCL current
xmh    dh    dh   VDD  VDD sg13_lv_pmos w=6u    l=0.3u  as=2.04p  ad=2.04p  ps=12.68u pd=12.68u $ half of M3 at 5 uA
xcpr   VCH   VCH  dh   VDD sg13_lv_pmos w=20u   l=0.13u ng=4 as=3.4p  ad=3.4p   ps=42.72u pd=42.72u $ 20 clamp widths, so a clamp starts at 0.25 uA
xsh    VCH   VBN  VSS  VSS sg13_lv_nmos w=1.1u  l=0.5u  as=0.374p ad=0.374p ps=2.88u  pd=2.88u  $ bias unit, replica current

* ------------------------------------------------------------------------------
* Clamp reference decoupling
* ------------------------------------------------------------------------------
xdvcl  VSS   VCL  VSS  VSS sg13_lv_nmos w=5u    l=4u    as=1.7p   ad=1.7p   ps=10.68u pd=10.68u $ 0.2 pF, VCL sits 0.3 V above D
xdvch  VDD   VCH  VDD  VDD sg13_lv_pmos w=5u    l=4u    as=1.7p   ad=1.7p   ps=10.68u pd=10.68u $ 0.2 pF to VDD, VCH sits near 0.4 V

* ------------------------------------------------------------------------------
* Sink line VBS
* ------------------------------------------------------------------------------
* The M7 sinks sit on VBS, a copy of VBN through a low-pass filter, so the
* outputs' swing kicks VBS and its capacitor before it reaches the tails on
* VBN. No DC current flows in the filter, so every M7 unit still carries
* 5 uA. The filter is kept short against the wake, when VBS follows VBN up
* from 0 V.
xrbs   VBN   VDD  VBS  VSS sg13_lv_nmos w=1u    l=1u    as=0.34p  ad=0.34p  ps=2.68u  pd=2.68u  $ about 8 kOhm at tt and 15 kOhm at ss_cold
xdvbs  VDD   VBS  VDD  VDD sg13_lv_pmos w=5u    l=4u    as=1.7p   ad=1.7p   ps=10.68u pd=10.68u $ 0.2 pF to VDD, 2 to 3 ns with xrbs
xgnds  VBS   PDS  VSS  VSS sg13_lv_nmos w=0.5u  l=0.13u as=0.17p  ad=0.17p  ps=1.68u  pd=1.68u  $ grounds 16 sinks' gates in power-down

* ------------------------------------------------------------------------------
* Sense-gate trip point VTR
* ------------------------------------------------------------------------------
* Eight copies of the io's sense gate with SE high and the input tied to the
* output sit at its trip point over process, supply and temperature. Eight
* in parallel keep VTR within a few mV while 16 outputs are reset onto it.
xtp1a  VTR   VTR  VDD  VDD sg13_lv_pmos w=0.5u  l=0.13u as=0.17p  ad=0.17p  ps=1.68u  pd=1.68u  $ as xps2 of lcm_io
xtp1b  VTR   VDD  VDD  VDD sg13_lv_pmos w=0.5u  l=0.13u as=0.17p  ad=0.17p  ps=1.68u  pd=1.68u  $ as xps1, off with SE high
xtn1a  VTR   VTR  tn1  VSS sg13_lv_nmos w=0.6u  l=0.13u as=0.204p ad=0.204p ps=1.88u  pd=1.88u  $ as xns1
xtn1b  tn1   VDD  VSS  VSS sg13_lv_nmos w=0.6u  l=0.13u as=0.204p ad=0.204p ps=1.88u  pd=1.88u  $ as xns2, on with SE high
xtp2a  VTR   VTR  VDD  VDD sg13_lv_pmos w=0.5u  l=0.13u as=0.17p  ad=0.17p  ps=1.68u  pd=1.68u  $ as xps2 of lcm_io
xtp2b  VTR   VDD  VDD  VDD sg13_lv_pmos w=0.5u  l=0.13u as=0.17p  ad=0.17p  ps=1.68u  pd=1.68u  $ as xps1, off with SE high
xtn2a  VTR   VTR  tn2  VSS sg13_lv_nmos w=0.6u  l=0.13u as=0.204p ad=0.204p ps=1.88u  pd=1.88u  $ as xns1
xtn2b  tn2   VDD  VSS  VSS sg13_lv_nmos w=0.6u  l=0.13u as=0.204p ad=0.204p ps=1.88u  pd=1.88u  $ as xns2, on with SE high
xtp3a  VTR   VTR  VDD  VDD sg13_lv_pmos w=0.5u  l=0.13u as=0.17p  ad=0.17p  ps=1.68u  pd=1.68u  $ as xps2 of lcm_io
xtp3b  VTR   VDD  VDD  VDD sg13_lv_pmos w=0.5u  l=0.13u as=0.17p  ad=0.17p  ps=1.68u  pd=1.68u  $ as xps1, off with SE high
xtn3a  VTR   VTR  tn3  VSS sg13_lv_nmos w=0.6u  l=0.13u as=0.204p ad=0.204p ps=1.88u  pd=1.88u  $ as xns1
xtn3b  tn3   VDD  VSS  VSS sg13_lv_nmos w=0.6u  l=0.13u as=0.204p ad=0.204p ps=1.88u  pd=1.88u  $ as xns2, on with SE high
xtp4a  VTR   VTR  VDD  VDD sg13_lv_pmos w=0.5u  l=0.13u as=0.17p  ad=0.17p  ps=1.68u  pd=1.68u  $ as xps2 of lcm_io
xtp4b  VTR   VDD  VDD  VDD sg13_lv_pmos w=0.5u  l=0.13u as=0.17p  ad=0.17p  ps=1.68u  pd=1.68u  $ as xps1, off with SE high
xtn4a  VTR   VTR  tn4  VSS sg13_lv_nmos w=0.6u  l=0.13u as=0.204p ad=0.204p ps=1.88u  pd=1.88u  $ as xns1
xtn4b  tn4   VDD  VSS  VSS sg13_lv_nmos w=0.6u  l=0.13u as=0.204p ad=0.204p ps=1.88u  pd=1.88u  $ as xns2, on with SE high
xtp5a  VTR   VTR  VDD  VDD sg13_lv_pmos w=0.5u  l=0.13u as=0.17p  ad=0.17p  ps=1.68u  pd=1.68u  $ as xps2 of lcm_io
xtp5b  VTR   VDD  VDD  VDD sg13_lv_pmos w=0.5u  l=0.13u as=0.17p  ad=0.17p  ps=1.68u  pd=1.68u  $ as xps1, off with SE high
xtn5a  VTR   VTR  tn5  VSS sg13_lv_nmos w=0.6u  l=0.13u as=0.204p ad=0.204p ps=1.88u  pd=1.88u  $ as xns1
xtn5b  tn5   VDD  VSS  VSS sg13_lv_nmos w=0.6u  l=0.13u as=0.204p ad=0.204p ps=1.88u  pd=1.88u  $ as xns2, on with SE high
xtp6a  VTR   VTR  VDD  VDD sg13_lv_pmos w=0.5u  l=0.13u as=0.17p  ad=0.17p  ps=1.68u  pd=1.68u  $ as xps2 of lcm_io
xtp6b  VTR   VDD  VDD  VDD sg13_lv_pmos w=0.5u  l=0.13u as=0.17p  ad=0.17p  ps=1.68u  pd=1.68u  $ as xps1, off with SE high
xtn6a  VTR   VTR  tn6  VSS sg13_lv_nmos w=0.6u  l=0.13u as=0.204p ad=0.204p ps=1.88u  pd=1.88u  $ as xns1
xtn6b  tn6   VDD  VSS  VSS sg13_lv_nmos w=0.6u  l=0.13u as=0.204p ad=0.204p ps=1.88u  pd=1.88u  $ as xns2, on with SE high
xtp7a  VTR   VTR  VDD  VDD sg13_lv_pmos w=0.5u  l=0.13u as=0.17p  ad=0.17p  ps=1.68u  pd=1.68u  $ as xps2 of lcm_io
xtp7b  VTR   VDD  VDD  VDD sg13_lv_pmos w=0.5u  l=0.13u as=0.17p  ad=0.17p  ps=1.68u  pd=1.68u  $ as xps1, off with SE high
xtn7a  VTR   VTR  tn7  VSS sg13_lv_nmos w=0.6u  l=0.13u as=0.204p ad=0.204p ps=1.88u  pd=1.88u  $ as xns1
xtn7b  tn7   VDD  VSS  VSS sg13_lv_nmos w=0.6u  l=0.13u as=0.204p ad=0.204p ps=1.88u  pd=1.88u  $ as xns2, on with SE high
xtp8a  VTR   VTR  VDD  VDD sg13_lv_pmos w=0.5u  l=0.13u as=0.17p  ad=0.17p  ps=1.68u  pd=1.68u  $ as xps2 of lcm_io
xtp8b  VTR   VDD  VDD  VDD sg13_lv_pmos w=0.5u  l=0.13u as=0.17p  ad=0.17p  ps=1.68u  pd=1.68u  $ as xps1, off with SE high
xtn8a  VTR   VTR  tn8  VSS sg13_lv_nmos w=0.6u  l=0.13u as=0.204p ad=0.204p ps=1.88u  pd=1.88u  $ as xns1
xtn8b  tn8   VDD  VSS  VSS sg13_lv_nmos w=0.6u  l=0.13u as=0.204p ad=0.204p ps=1.88u  pd=1.88u  $ as xns2, on with SE high

* The VBN, VCL, VCH, VBS and VTR lines run across the 16 slices; their wire is the
* macro's (scripts/gen_macro.tcl), not this cell's.

.ends lcm_bias
