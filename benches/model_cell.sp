model_cell: read current of one cell for the macro's model
* ==============================================================================
* model_cell.sp  bitcell read current at the corner
* ==============================================================================
* Included by scripts/model_bench.tcl after the corner's header and netlist.

xc bl blb wl vdd vsa 0 lcm_bitcell

vdd  vdd 0 {vdd}
vvsa vsa 0 0
vwl  wl  0 {vdd}
vbl  bl  0 {vpre}
vblb blb 0 {vpre}

* the cell holds 0, so BL is the side that is pulled down
.nodeset v(xc.q)=0 v(xc.qb)={vdd}

.control
op
if v(xc.qb) - v(xc.q) < 0.5
  echo "Error: model_cell: the cell lost its 0 with the wordline on"
  quit 1
end
let i_cell_ua = -i(vbl) * 1e6
echo "i_cell_ua = $&i_cell_ua"
.endc

.end
