# onilck_ctrl's constraints: the 125 MHz reference on clk, the divided tank clock div as a clock of
# its own, the analog inputs from the transistor benches' figures, and the analog blocks' loads.
# Read by the flow at every stage, and again after the clock tree (post_cts.tcl sets
# ::clock_tree_built): from then on the clocks are propagated. Units: ns and pF (the Liberty's).
current_design onilck_ctrl

# ---- clocks
# clk: the reference, 125 MHz.
create_clock -name clk -period 8.0 [get_ports clk]
# div: the tank clock divided by 16 (div2_tspc, div8): 125 MHz in lock, up to 165 MHz in the bank
# search at the highest free-running frequency (2.645 GHz, the tuning bench's fast corner in the
# README's table); 6.0 ns covers it. Reference-loss detection and the frequency counter run from it.
create_clock -name div -period 6.0 [get_ports div]
# div has no fixed phase to clk: every crossing between the two is synchronised in the RTL (two
# flops, or a count taken while it is stable; the header of rtl/onilck_ctrl.sv lists them).
set_clock_groups -asynchronous -group [get_clocks clk] -group [get_clocks div]
# div's edges come the whole divider's steady delay after the counted tank edge: 675.0 / 674.3 ps
# typical, 947.5 / 945.9 ps slow, 498.5 / 499.9 ps fast (pol = 1 / pol = 0: run1_clk_to_div_ps of
# benches/blocks/div8.sp, run with ngspice on the tree of commit 15b7e2e, the deck's corner include
# swapped for slow and fast; schematic, estimated wire loads; div2_tspc's select stage made it about
# 47 / 68 / 33 ps longer than in the runs before it). The latency below is the slow figure of an
# earlier run (879.5 ps, on the tree of commit d379e78, before the select): every path of the div
# domain is launched and captured by div, so this latency moves no slack; it places div's edges as
# the analog makes them.
set_clock_latency -source 0.880 [get_clocks div]

if { [info exists ::clock_tree_built] && $::clock_tree_built } {
  set_propagated_clock [all_clocks]
}

# ---- derate: 5 % on cell and net delays, early and late
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# ---- inputs
# Drivers: clk and div come from CMOS stages of the analog (pulse_gen's r, div8's 6u/12u output
# stage), about the strength of a buf_4; bb from bbpd's SR latch (1u NAND outputs), about a nand2_1;
# the register port and rst_n from a host's cells, a buf_2.
set_driving_cell -lib_cell sg13g2_buf_4 -pin X [get_ports {clk div}]
set_driving_cell -lib_cell sg13g2_nand2_1 -pin Y [get_ports bb]
set_driving_cell -lib_cell sg13g2_buf_2 -pin X [get_ports {rst_n reg_we reg_addr[*] reg_wdata[*]}]

# bb: bbpd samples div at refd, the reference delayed in pulse_gen, and its SR latch gives bb
# clk-to-bb later; the logic takes it at the next clk edge. Arrival after clk at the logic's port:
#   refd (ref to refd, code 16, benches/blocks/pulse_gen.sp at each corner, its header's Measured
#     figures, schematic, the devices of commit e555f08): 1165.9 / 1611.7 / 873.2 ps (typical / slow /
#     fast)
#   clk-to-bb, d 20 ps early (clk_to_bb_early_ps of benches/blocks/bbpd.sp, run with ngspice at
#     each corner on the tree of commit 98df45d, the deck's corner include swapped for slow and
#     fast; schematic, estimated wire loads): 147.5 / 210.4 / 103.9 ps
#   max: slow, 1611.7 + 210.4 = 1822.1 ps; min: fast, 873.2 + 103.9 = 977.1 ps.
set_input_delay -clock clk -max 1.822 [get_ports bb]
set_input_delay -clock clk -min 0.977 [get_ports bb]

# Register port and reset: from a host clocked by the reference, 30 % of the period at the latest,
# and with no delay at the earliest (a host's flop beside the port). rst_n is released through the
# same (recovery and removal are timed on it).
set_input_delay -clock clk -max 2.4 [get_ports {rst_n reg_we reg_addr[*] reg_wdata[*]}]
set_input_delay -clock clk -min 0.0 [get_ports {rst_n reg_we reg_addr[*] reg_wdata[*]}]

# ---- outputs
# Loads: the analog blocks' first inverters; a bank bit drives 6u of gate, about 10 fF.
set_load 0.010 [all_outputs]
# inj_en, kick_en and div_rst: pulse_gen takes each in a flip-flop on r's falling edge (ref squared by two
# inverters, so after clk's fall): set-up allowed 0.2 ns before clk's fall at the port.
set_output_delay -clock clk -clock_fall -max 0.2 [get_ports {inj_en kick_en div_rst}]
set_output_delay -clock clk -clock_fall -min 0.0 [get_ports {inj_en kick_en div_rst}]
# The codes, status and read data: settled 2 ns before the next edge (the DAC and bank are static
# between changes; reg_rdata goes to the host's flops). inj_hold, like locked, also takes a register
# of the div domain (ref_lost, and the loss's toggle): it changes while clk is stopped, or just
# after the edge at which the sequencer takes a loss, when pulse_gen's flip-flop already holds the
# switch off, so only its clk-domain paths are timed, as the codes'.
set_output_delay -clock clk -max 2.0 [get_ports {bank[*] dac[*] ztrim[*] locked cal_fail inj_hold reg_rdata[*]}]
set_output_delay -clock clk -min 0.0 [get_ports {bank[*] dac[*] ztrim[*] locked cal_fail inj_hold reg_rdata[*]}]
# ref_lost is a register of the div domain.
set_output_delay -clock div -max 2.0 [get_ports ref_lost]
set_output_delay -clock div -min 0.0 [get_ports ref_lost]
