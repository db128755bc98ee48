// =============================================================================
// sky130_cells.f                Kit cell models for Icarus
// =============================================================================
// The pair counter instantiates sky130_fd_sc_hd__dlclkp_1. Library files are
// elaborated only for the cells that the design uses.
+define+FUNCTIONAL
+define+UNIT_DELAY=#1
-l $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/verilog/primitives.v
-l $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/verilog/sky130_fd_sc_hd.v
