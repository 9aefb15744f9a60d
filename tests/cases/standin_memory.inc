* ideal stand-in for the macro's read path, for the access search tests
vdd vdd 0 {vdd}
vclk clk 0 pwl(0 0 2n 0 2.08n {vdd} 7n {vdd} 7.08n 0 12n 0 12.08n {vdd} {12n+th} {vdd}
+ {12.08n+th} 0 {17n+th} 0 {17.08n+th} {vdd} {17n+2*th} {vdd} {17.08n+2*th} 0)

* high-phase timer: 1 V/ns while CLK is high, cleared while it is low
btimer 0 timer i = v(clk) > 0.6 ? 1m : 0
ctimer timer 0 1p
stimer timer 0 0 clk clear
.model clear sw vt=-0.6 vh=0.01 ron=1 roff=1e12

* low-phase timer, for the capture clock 0.1 ns after CLK falls
blow 0 lowtimer i = v(clk) < 0.6 ? 1m : 0
clow lowtimer 0 1p
slow lowtimer 0 clk 0 track
bcap capclk 0 v = (v(lowtimer) > 0.1 && v(lowtimer) < 1) ? {vdd} : 0

* held timer at each falling edge
ebuffer timed 0 timer 0 1
shold timed held clk 0 track
.model track sw vt=0.6 vh=0.01 ron=1 roff=1e12
chold held 0 1p

* expected data and need of the read now running (1, then 0, then 1),
* switched in the low phases and held with the timer at each falling edge
vexp expect 0 pwl(0 1 9.5n 1 9.51n 0 {14.5n+th} 0 {14.51n+th} 1)
vneed need 0 pwl(0 {need1} 9.5n {need1} 9.51n {need0} {14.5n+th} {need0} {14.51n+th} {need1})
sexp expect heldexp clk 0 track
cexp heldexp 0 1p
sneed need heldneed clk 0 track
cneed heldneed 0 1p

* wordlines 0.3 ns after CLK rises, the comparator decides 0.2 ns before the
* need, and the master node crosses skew after the need, so that with
* skew = 0.08 ns and CAPCLK 0.1 ns after CLK falls the crossing less the
* CAPCLK delay lies 20 ps below the need, a lower bound as in the macro
bwl wl3 0 v = v(timer) > 0.3 ? {vdd} : 0
ewl wl4 0 wl3 0 1
bcout cout0 0 v = (v(timer) * 1e-9 > v(need) - 0.2n) == (v(expect) > 0.5) ? {vdd} : 0
bmaster m0 0 v = (v(timer) * 1e-9 > v(need) + skew) == (v(expect) > 0.5) ? 0 : {vdd}*(1 - rest*(v(expect) > 0.5))

* the sense gate's trip point, on which the comparator rests between reads
vtr vtr 0 {vdd/2}

* right data when the held high phase passes the need, else the wrong one
bdata raw 0 v = (v(held) * 1e-9 > v(heldneed)) ? {vdd} * v(heldexp) : {vdd} * (1 - v(heldexp))
shq raw qs 0 clk clear
cqs qs 0 1p
rq qs q0 500
cq q0 0 1p

.control
set master = m0
set max_step = 2p
.endc
