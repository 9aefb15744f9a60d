* access stand-in: the 0 read needs 1.3 ns, the 1 read 0.9 ns
* A fake memory of ideal parts with a known answer for the access search:
* each read is right when its high phase passes its own need, and Q follows
* the falling edge through an RC of 0.5 ns (50% after 0.3466 ns).
.param th=5n vdd=1.2 need0=1.3n need1=0.9n
.include standin_memory.inc
.include ../../benches/access_search.inc
.end
