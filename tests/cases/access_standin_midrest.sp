* access stand-in: the 1 read needs 1.31 ns and its master node rests at 0.42 V, between 20 % of VDD and VDD/2, until it decides
.param th=5n vdd=1.2 need0=0.93n need1=1.31n skew=0.08n rest=0.65
.include standin_memory.inc
.include ../../benches/access_search.inc
.end
