*-------------------------------------------------------------------------------
* control_pins.sp  lna_ctrl under d_cosim, its bridges and kit buffers
*-------------------------------------------------------------------------------
* The including deck sets vdd, the trim bits t4 to t0 and u4 to u0 (trim_lp),
* the time rx_on at which rx_en rises, the lp request's level lp_first, its
* level lp_then after the time lp_step, and cosim. With cosim = 1 the controller
* runs from reset. With cosim = 0 its outputs are held at enable, the code bits
* b4 to b0 and lp, for the operating points. Icarus runs once in an ngspice
* process and cannot be restarted by reset, so the controller must stay out of
* the netlist until the transient.
.include sg13g2_stdcell.spice

*===============================================================================
* Controller inputs
*===============================================================================
* 32 MHz clock with 100 ps edges, rising first at 15.625 ns
Vclk    clk    0  pulse(0 {vdd} 15.625n 100p 100p 15.525n 31.25n)
Vrst    rst_n  0  pwl(0 0 40n 0 40.1n {vdd})
Vrx     rx_en  0  pwl(0 0 {rx_on} 0 {rx_on+100p} {vdd})
* The stored code steps up at 20 ns, after Icarus has started, because a bit
* already high at time 0 was once lost at the start of the co-simulation
* (wake bench, fs_hot crossing, code 16 loaded as 0). rx_en comes at 100 ns.
Vt4     trim4     0  pwl(0 0 20n 0 20.1n {vdd*t4})
Vt3     trim3     0  pwl(0 0 20n 0 20.1n {vdd*t3})
Vt2     trim2     0  pwl(0 0 20n 0 20.1n {vdd*t2})
Vt1     trim1     0  pwl(0 0 20n 0 20.1n {vdd*t1})
Vt0     trim0     0  pwl(0 0 20n 0 20.1n {vdd*t0})
Vu4     trim_lp4  0  pwl(0 0 20n 0 20.1n {vdd*u4})
Vu3     trim_lp3  0  pwl(0 0 20n 0 20.1n {vdd*u3})
Vu2     trim_lp2  0  pwl(0 0 20n 0 20.1n {vdd*u2})
Vu1     trim_lp1  0  pwl(0 0 20n 0 20.1n {vdd*u1})
Vu0     trim_lp0  0  pwl(0 0 20n 0 20.1n {vdd*u0})
* The lp request takes its first level at 20 ns too, so lp_step must come after
* 20.1 ns.
Vlp     lp_req    0  pwl(0 0 20n 0 20.1n {vdd*lp_first} {lp_step} {vdd*lp_first}
+                        {lp_step+100p} {vdd*lp_then})

*===============================================================================
* Controller, or its held outputs
*===============================================================================
.if (cosim == 1)
Ainputs  [clk rst_n rx_en trim4 trim3 trim2 trim1 trim0
+         lp_req trim_lp4 trim_lp3 trim_lp2 trim_lp1 trim_lp0]
+        [d_clk d_rst_n d_rx_en d_trim4 d_trim3 d_trim2 d_trim1 d_trim0
+         d_lp_req d_trim_lp4 d_trim_lp3 d_trim_lp2 d_trim_lp1 d_trim_lp0] to_logic
Acontrol [d_clk d_rst_n d_rx_en d_trim4 d_trim3 d_trim2 d_trim1 d_trim0
+         d_lp_req d_trim_lp4 d_trim_lp3 d_trim_lp2 d_trim_lp1 d_trim_lp0]
+        [d_en d_code4 d_code3 d_code2 d_code1 d_code0 d_ready d_lp] lna_ctrl
.else
Vhen    held_en    0  {vdd*enable}
Vh4     held4      0  {vdd*b4}
Vh3     held3      0  {vdd*b3}
Vh2     held2      0  {vdd*b2}
Vh1     held1      0  {vdd*b1}
Vh0     held0      0  {vdd*b0}
Vhlp    held_lp    0  {vdd*lp}
Aheld   [held_en held4 held3 held2 held1 held0 held_en held_lp]
+       [d_en d_code4 d_code3 d_code2 d_code1 d_code0 d_ready d_lp] to_logic
.endif

* clock to Q of sg13g2_dfrbp_1, typical corner, light load
.model lna_ctrl d_cosim simulation="ivlng" sim_args=["$ROOT/build/cosim/lna_ctrl_cosim.vvp"]
+ delay=0.2n
.model to_logic adc_bridge in_low={vdd/2} in_high={vdd/2} rise_delay=10p fall_delay=10p
.model to_volts dac_bridge out_low=0 out_high={vdd} out_undef={vdd/2} t_rise=50p t_fall=50p

*===============================================================================
* Outputs through the kit's buffers
*===============================================================================
Aoutputs [d_en d_code4 d_code3 d_code2 d_code1 d_code0 d_ready d_lp]
+        [en_in code4_in code3_in code2_in code1_in code0_in ready lp_in] to_volts
Xbuf_en  en     en_in     vdd 0 sg13g2_buf_2
Xbuf4    code4  code4_in  vdd 0 sg13g2_buf_1
Xbuf3    code3  code3_in  vdd 0 sg13g2_buf_1
Xbuf2    code2  code2_in  vdd 0 sg13g2_buf_1
Xbuf1    code1  code1_in  vdd 0 sg13g2_buf_1
Xbuf0    code0  code0_in  vdd 0 sg13g2_buf_1
Xbuf_lp  lp     lp_in     vdd 0 sg13g2_buf_1
