# ---------------------------------------------------------------------------
# extract.tcl   netlists of the drawn core for LVS and parasitics
# ---------------------------------------------------------------------------

gds read build/layout/core.gds
cellname rename core core_cells
flatten core
load core
select top cell

file mkdir build/layout/extract
cd build/layout/extract
extract do local
extract all

# devices only for netgen, then coupling and ground capacitance
ext2spice lvs
ext2spice -o ../core_lvs.spice
ext2spice cthresh 0
ext2spice -o ../core_pex.spice
quit -noprompt
