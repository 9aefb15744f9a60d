* ==============================================================================
* comp_tb.inc  comparator, bias and sense-gate load for comp and cmr
* ==============================================================================

* ------------------------------------------------------------------------------
* Supplies and bias
* ------------------------------------------------------------------------------
vdd    vdd   0     {vdd}
vpre   pre   0     {vpre}
vrail  rail  0     {vdd}

* IBIAS comes from the bench rail through a PMOS mirror, never from vdd.
iref   mref  0     10u
xmr1   mref  mref  rail rail sg13_lv_pmos w=4u l=1u as=1.36p ad=1.36p ps=8.68u pd=8.68u
xmr2   ibias mref  rail rail sg13_lv_pmos w=4u l=1u as=1.36p ad=1.36p ps=8.68u pd=8.68u
xbias  ibias vbn   vcl  vch  vbs  vtr  pds  pdsn vdd 0 lcm_bias

* ------------------------------------------------------------------------------
* Control through kit inverters
* ------------------------------------------------------------------------------
* A control source at 0 leaves its enable high and PD released. BAL starts
* high and falls at 0.2 ns. DC analyses flatten this pulse to 0 first, because
* ngspice takes a source's dc value, if one is given, for the transient's
* operating point too.
vpdctl pdctl 0     0
xipdn  pdsn  pdctl vdd  0    sg13g2_inv_1
xipds  pds   pdsn  vdd  0    sg13g2_inv_1
xipdnc pdn   pds   vdd  0    sg13g2_inv_1

vbalctl balctl 0   pulse({vdd} 0 0.2n 50p 50p 20n 40n)
xibalb balb  balctl vdd 0    sg13g2_inv_1
xibal  bal   balb  vdd  0    sg13g2_inv_1

ve1a   c1a   0     0
ve1b   c1b   0     0
ve1c   c1c   0     0
ve2a   c2a   0     0
ve2b   c2b   0     0
ve2c   c2c   0     0
xie1a  e1a   c1a   vdd  0    sg13g2_inv_1
xie1b  e1b   c1b   vdd  0    sg13g2_inv_1
xie1c  e1c   c1c   vdd  0    sg13g2_inv_1
xie2a  e2a   c2a   vdd  0    sg13g2_inv_1
xie2b  e2b   c2b   vdd  0    sg13g2_inv_1
xie2c  e2c   c2c   vdd  0    sg13g2_inv_1

* ------------------------------------------------------------------------------
* Bitline inputs
* ------------------------------------------------------------------------------
* vplant drops its value towards the pin, so a plant of +10 mV moves the
* measured trip point by +10 mV.
vinp   srcp  0     {vpre}
vstepp srcp  stp   pulse(0 0 0.2n 50p 50p 20n 40n)
vplant stp   plp   0
rinp   plp   inp   1k
vinn   srcn  0     {vpre}
vstepn srcn  stn   pulse(0 0 0.2n 50p 50p 20n 40n)
rinn   stn   inn   1k

* ------------------------------------------------------------------------------
* Comparator and sense gate
* ------------------------------------------------------------------------------
xcomp  inp   inn   out  bal  balb vbn vcl vch vbs vtr pdn e1a e1b e1c e2a e2b e2c vdd 0 lcm_comp
* The io's sense gate with SE high, device for device as in lcm_io, so OUT
* carries its real load and its trip point is the one that VTR copies.
xps1   snb   vdd   vdd  vdd  sg13_lv_pmos w=0.5u l=0.13u as=0.17p  ad=0.17p  ps=1.68u pd=1.68u
xps2   snb   out   vdd  vdd  sg13_lv_pmos w=0.5u l=0.13u as=0.17p  ad=0.17p  ps=1.68u pd=1.68u
xns1   snb   out   sn1  0    sg13_lv_nmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u
xns2   sn1   vdd   0    0    sg13_lv_nmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u
xpsi   sense snb   vdd  vdd  sg13_lv_pmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u
xnsi   sense snb   0    0    sg13_lv_nmos w=0.4u l=0.13u as=0.136p ad=0.136p ps=1.48u pd=1.48u
cw_out out   0     5f   $ 25 um at 0.2 fF/um, comparator to sense gate
cw_vtr vtr   0     24f  $ the macro's VTR line across 16 slices
