# ---------------------------------------------------------------------------
# lvs.tcl   netgen setup for the drawn core
# ---------------------------------------------------------------------------

source $env(PDK_ROOT)/sky130A/libs.tech/netgen/sky130A_setup.tcl

# array dummies, every terminal on VSS
ignore shorted "-circuit1 sky130_fd_pr__nfet_01v8_lvt"
ignore shorted "-circuit1 sky130_fd_pr__res_high_po_1p41"

