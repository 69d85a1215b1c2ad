rtl/bc_regs.sv
rtl/bc_seq.sv
rtl/bc_search.sv
rtl/bc_filter.sv
rtl/bc_dsm.sv
rtl/bc_lockdet.sv
rtl/bc_top.sv
