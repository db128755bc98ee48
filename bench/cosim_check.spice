agoring_counter under d_cosim, one evaluation of two fake rings
* ==============================================================================
* cosim_check.spice            Pair counter under d_cosim, one evaluation
* ==============================================================================
* Run from the repository root, so the relative paths below resolve.

* ------------------------------------------------------------------------------
* Bridge and gate models
* ------------------------------------------------------------------------------
* XSPICE defaults to 1 ns of delay in every bridge and gate. That is a tenth
* of a ring period here, so every delay is set explicitly.
.model to_digital   adc_bridge in_low=0.9 in_high=0.9 rise_delay=1e-12 fall_delay=1e-12
.model to_analog    dac_bridge out_low=0 out_high=1.8 t_rise=50e-12 t_fall=50e-12
.model gate_and     d_and      rise_delay=10e-12 fall_delay=10e-12
.model tie_high     d_pullup
.model tie_low      d_pulldown
.model clk_osc      d_osc cntl_array=[-1 1] freq_array=[50e6 50e6]
+                         rise_delay=1e-12 fall_delay=1e-12
.model ring1_osc    d_osc cntl_array=[-1 1] freq_array=[100e6 100e6]
+                         init_phase=37 rise_delay=1e-12 fall_delay=1e-12
.model ring2_osc    d_osc cntl_array=[-1 1] freq_array=[97e6 97e6]
+                         init_phase=211 rise_delay=1e-12 fall_delay=1e-12
.model counter      d_cosim simulation="ivlng" sim_args=["agoring_counter_cosim.vvp"]
+                           delay=10e-12

* ------------------------------------------------------------------------------
* Stimulus
* ------------------------------------------------------------------------------
vctl    ctl    0  0
vrst    rst_a  0  pwl(0 0 95n 0 96n 1.8)
vstart  start_a 0 pwl(0 0 205n 0 206n 1.8 225n 1.8 226n 0)

arst    [rst_a start_a] [rst_n start] to_digital
aclk    ctl clk clk_osc
aone    one  tie_high
azero   zero tie_low

* sel_a = 1, sel_b = 2, test_mode = 0
* Rings 1 and 2 run only while enabled, as the real rings do.
aosc1   ctl free1 ring1_osc
aosc2   ctl free2 ring2_osc
agate1  [free1 en1] ring1 gate_and
agate2  [free2 en2] ring2 gate_and

* ------------------------------------------------------------------------------
* Counter
* ------------------------------------------------------------------------------
* din:  long_window ring_out[7:0] test_mode sel_b[2:0] sel_a[2:0] start rst_n clk
* dout: count[11:0] response error done busy ring_en[7:0]
acnt    [zero zero zero zero zero zero ring2 ring1 zero
+        zero zero one zero zero zero one start rst_n clk]
+       [c11 c10 c9 c8 c7 c6 c5 c4 c3 c2 c1 c0
+        response error done busy en7 en6 en5 en4 en3 en2 en1 en0]
+       counter

aout    [done error] [done_a error_a] to_analog
rload1  done_a  0 100k
rload2  error_a 0 100k

.control
set num_threads=1

* A failed compile must not leave an old image behind, so it is removed first.
shell rm -f agoring_counter_cosim.vvp
shell iverilog -g2012 -c rtl/sky130_cells.f -s agoring_counter_cosim -o agoring_counter_cosim.vvp bench/agoring_counter_cosim.sv rtl/agoring_counter.sv

tran 1n 3.2u
meas tran done_at when v(done_a)=0.9 rise=1
if v(error_a)[length(v(error_a)) - 1] > 0.9
  echo "cosim_check: error raised"
  quit 1
end

if done_at > 0
  echo "cosim_check: done at $&done_at s"
  quit 0
end
echo "cosim_check: no done"
quit 1
.endc
.end
