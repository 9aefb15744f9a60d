* access stand-in: the master crosses 0.2 ns early, so the
* phase taken from it reads wrong
.param th=5n vdd=1.2 need0=1.31n need1=0.93n skew=-0.12n rest=0
.include standin_memory.inc
.include ../../benches/access_search.inc
.end
