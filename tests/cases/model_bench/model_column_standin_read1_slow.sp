model_column stand-in: master edges at known times after the wordline
* ==============================================================================
* model_column_standin_read1_slow.sp  test input for model_column_search.inc
* ==============================================================================
* The master falls (read of word 3) or rises (word 4) in 20 ps, starting d0
* or d1 after the measured wordline's 50 % point, e0 or e1 later in test
* mode, so it enters the read's logic level 16 ps later. start0 is its level before
* a read of 0, and reach1 scales its swing in a read of 1.
.param t3=0.4n t4=10.4n d0=0.6n d1=0.9n e0=0.5n e1=0.3n start0=1.2 reach1=1
vdd     vdd    0 1.2
vslope  slope  0 1e9
vthr0   thr0   0 2
vthr3p0 thr3p0 0 20
vthr3p1 thr3p1 0 30
vc1a c1a 0 0
vc1b c1b 0 0
vc1c c1c 0 0
vc2a c2a 0 0
vc2b c2b 0 0
vc2c c2c 0 0
vwl3 wl3 0 pwl(0 0 {t3} 0 {t3+50p} 1.2 {t3+4.8n} 1.2 {t3+4.85n} 0)
vwl4 wl4 0 pwl(0 0 {t4} 0 {t4+50p} 1.2 {t4+4.8n} 1.2 {t4+4.85n} 0)
* one edge for each case, chosen by the measured word and the skew sources
vr0n r0n 0 pwl(0 {start0} {max(t3,t4)+25p+d0} {start0} {max(t3,t4)+45p+d0} 0)
vr0t r0t 0 pwl(0 {start0} {max(t3,t4)+25p+d0+e0} {start0} {max(t3,t4)+45p+d0+e0} 0)
vr1n r1n 0 pwl(0 0 {max(t3,t4)+25p+d1} 0 {max(t3,t4)+45p+d1} {1.2*reach1})
vr1t r1t 0 pwl(0 0 {max(t3,t4)+25p+d1+e1} 0 {max(t3,t4)+45p+d1+e1} {1.2*reach1})
bm xio.m 0 v = {t3} > {t4} ? (v(c1a) > 0.6 ? v(r0t) : v(r0n)) : (v(c2a) > 0.6 ? v(r1t) : v(r1n))
rm xio.m 0 1meg

.include benches/model_column_search.inc
.end
