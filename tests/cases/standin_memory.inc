* ideal stand-in for the macro's read path, for the access search tests
vdd vdd 0 {vdd}
vclk clk 0 pwl(0 0 2n 0 2.08n {vdd} 7n {vdd} 7.08n 0 12n 0 12.08n {vdd} {12n+th} {vdd}
+ {12.08n+th} 0 {17n+th} 0 {17.08n+th} {vdd} {17n+2*th} {vdd} {17.08n+2*th} 0)

* high-phase timer: 1 V/ns while CLK is high, cleared while it is low
btimer 0 timer i = v(clk) > 0.6 ? 1m : 0
ctimer timer 0 1p
stimer timer 0 0 clk clear
.model clear sw vt=-0.6 vh=0.01 ron=1 roff=1e12

* held timer at each falling edge
ebuffer timed 0 timer 0 1
shold timed held clk 0 track
.model track sw vt=0.6 vh=0.01 ron=1 roff=1e12
chold held 0 1p

* expected data of the read now running: 1, then 0, then 1
vexp expect 0 pwl(0 1 {12n+0.5*th} 1 {12.01n+0.5*th} 0 {17n+1.5*th} 0 {17.01n+1.5*th} 1)
vneed need 0 pwl(0 {need1} {12n+0.5*th} {need1} {12.01n+0.5*th} {need0} {17n+1.5*th} {need0}
+ {17.01n+1.5*th} {need1})

* right data when the held high phase passes the need, else the wrong one
bdata raw 0 v = (v(held) * 1e-9 > v(need)) ? {vdd} * v(expect) : {vdd} * (1 - v(expect))
shq raw qs 0 clk clear
cqs qs 0 1p
rq qs q0 500
cq q0 0 1p
