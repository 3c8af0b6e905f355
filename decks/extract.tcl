# ---------------------------------------------------------------------------
# extract.tcl
# Flat extraction of one layout cell for ngspice
# ---------------------------------------------------------------------------
crashbackups stop
drc off
load {{cell}}
select top cell

# ---- Extraction
extract path {{folder}}
extract do capacitance
extract do local
extract all

# ---- Netlist
# Parallel devices of equal width and length merge into one card with M,
# so each strong driver's fingers are evaluated once a step.
ext2spice format ngspice
ext2spice cthresh 0
ext2spice merge conservative
ext2spice subcircuit top on
ext2spice hierarchy off
ext2spice -p {{folder}} -o {{output}}
quit -noprompt
