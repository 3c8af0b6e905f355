* ---------------------------------------------------------------------------
* session.cir
* Pad under test with its sources and switches
* ---------------------------------------------------------------------------
.include {{header}}
.include {{netlist}}
.options {{options}}

* ---- Supplies
Vvddio    vddio    0  {{vdd}}
Vvccd     vccd     0  {{vccd}}

* ---- Drive mode and hold
Vdm_h2    dm_h2    0  {{dm_h2}}
Vdm_h1    dm_h1    0  {{dm_h1}}
Vdm_h0    dm_h0    0  {{dm_h0}}
Vdm_h_n2  dm_h_n2  0  {{dm_h_n2}}
Vdm_h_n1  dm_h_n1  0  {{dm_h_n1}}
Vdm_h_n0  dm_h_n0  0  {{dm_h_n0}}
Vhld_i_h_n   hld_i_h_n    0  {{hld_i_h_n}}
Vhld_i_ovr_h hld_i_ovr_h  0  {{hld_i_ovr_h}}
Vod_h     od_h     0  {{od_h}}
Vslow     slow     0  {{slow}}

* ---- Core-level inputs
Voe_n     oe_n     0  {{oe_n}}
* OUT holds a two-point PWL that the V-t runs alter; every other analysis
* reads its dc value.
Vout      out      0  dc {{out}} pwl(0 {{out}} 1 {{out}})

* ---- Cell under test
* Nets in the order of the cell's ports, joined by name from the spec file
Xpad {{ports}} {{cell}}

* ---- Switched loads
.include {{loads}}
.end
