* access stand-in: no high phase up to the long one reads the 0 right
.param th=5n vdd=1.2 need0=6n need1=0.93n skew=0.08n rest=0
.include standin_memory.inc
.include ../../benches/access_search.inc
.end
