# sd_logic on sky130hd: the bench's phases (T = 25 ns, fs = 40 MHz; benches/top.sp), taken as two clocks.
# phi1 high 0 to 11.5 ns, phi2 high 12.5 to 24 ns (50 % points), 1 ns gaps.
create_clock -name phi1 -period 25 -waveform {0 11.5} [get_ports phi1]
create_clock -name phi2 -period 25 -waveform {12.5 24} [get_ports phi2]
set_input_transition 0.2 [get_ports {phi1 phi2}]

# The set-reset stage of each phase is a loop (u = nor(x, w), w = nor(e, u)). Cut it at w's input from u,
# so that the register's clock, the fall of p2d, is traced phi2 -> t2 -> e2 -> w2 -> u2 -> p2d.
set_disable_timing -from B -to Y [get_cells {ph1_w ph2_w}]

# d: the comparator decides after p1d falls (about 0.6 ns after phi1 falls at ss_cold) within 2 ns (row
# cmp_decision); the register takes it at the fall of p2d, the end of phi2.
set_input_delay -clock phi1 -clock_fall -max 3.0 [get_ports d]
set_input_delay -clock phi1 -clock_fall -min 0.5 [get_ports d]
set_input_transition 0.5 [get_ports d]
# rst: asynchronous clear of the register and the latch, held for whole clocks, released 1 to 2 ns into phi1
# (the register's last clock, the fall of p2d, is then over and the latch's is far off). benches/top.sp releases
# it 0.1 ns after phi2 falls, before p2d has fallen: within the register's removal time, so the first y2 there
# may be d instead of 0.
set_input_delay -clock phi1 -max 2.0 [get_ports rst]
set_input_delay -clock phi1 -min 1.0 [get_ports rst]
set_input_transition 0.2 [get_ports rst]
# rst also forces the phases: it meets phi at ph1_a, ph2_a and the delayed phase at ph1_e, ph2_e, where timing
# infers clock gating checks. Forcing the phases is its purpose: in whichever phase it is released, one of the
# two gates of each phase sees a clock that is not at its resting level. No such check applies.
set_false_path -from [get_ports rst] -through [get_pins {ph1_a/B ph2_a/B ph1_e/B ph2_e/B}]

# DAC drives: each settles within 3 ns (row dac_settle) before the phase that uses its current.
# y1, y1b change as the latch opens with phi1 and serve within phi1; y2, y2b and dout change at the end of
# phi2 and serve from the next phi2 (DAC2 into res2's bus) on.
set_output_delay -clock phi1 -clock_fall -max 3.0 [get_ports {y1 y1b}]
set_output_delay -clock phi1 -clock_fall -min 0.0 [get_ports {y1 y1b}]
set_output_delay -clock phi2 -max 3.0 [get_ports {y2 y2b dout}]
set_output_delay -clock phi2 -min 0.0 [get_ports {y2 y2b dout}]

# Loads of bench logic_edges (switch gates at 1.64 fF per um plus 20 fF of wiring a phase, 5 fF a y, 20 fF
# on dout; cells/sd_logic.sp). The phases are timed in transistors (logic_edges), not here.
set_load 0.040 [get_ports p1]
set_load 0.033 [get_ports p2]
set_load 0.077 [get_ports p1d]
set_load 0.066 [get_ports p2d]
set_load 0.109 [get_ports p1db]
set_load 0.072 [get_ports p2db]
set_load 0.007 [get_ports {y1 y1b y2 y2b}]
set_load 0.020 [get_ports dout]
