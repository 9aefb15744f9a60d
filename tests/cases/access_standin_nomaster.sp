* access stand-in: the master output named by the deck does not exist
.param th=5n vdd=1.2 need0=1.31n need1=0.93n skew=0.08n rest=0
.include standin_memory.inc
.control
set master = nosuchnode
.endc
.include ../../benches/access_search.inc
.end
