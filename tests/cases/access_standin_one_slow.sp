* access stand-in: the 1 read needs 1.3 ns, the 0 read 0.9 ns
.param th=5n vdd=1.2 need0=0.9n need1=1.3n
.include standin_memory.inc
.include ../../benches/access_search.inc
.end
