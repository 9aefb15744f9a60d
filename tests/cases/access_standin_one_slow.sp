* access stand-in: the 1 read needs 1.31 ns, the 0 read 0.93 ns
.param th=5n vdd=1.2 need0=0.93n need1=1.31n skew=0.08n rest=0
.include standin_memory.inc
.include ../../benches/access_search.inc
.end
