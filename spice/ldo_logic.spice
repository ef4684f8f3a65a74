* ldo_logic: ldo_ctrl in d_cosim, with kit buffers on every output

.subckt ldo_logic VIN VSS CLK EN RST_N Q T0 T1 T2 T3 T4 HALF CAL EQ STROBE HOLD A2EN PRESET SSEN
+ SSBYP BLEED READY ENBUF

* Input thresholds
* The inputs swing 0 to VIN and are read at 0.9 V, which is VIN/2 at the nominal 1.8 V.
acin [CLK EN RST_N Q] [clk_d en_d rst_n_d q_d] logic_in
.model logic_in adc_bridge in_low=0.9 in_high=0.9 rise_delay=100p fall_delay=100p

* Estimated input wire loads
cw_clk CLK VSS 2f
cw_en EN VSS 2f
cw_rst_n RST_N VSS 2f
cw_q Q VSS 2f

* Sequencer and trim search
acosim [clk_d en_d rst_n_d q_d]
+ [t0_d t1_d t2_d t3_d t4_d half_d cal_d eq_d strobe_d hold_d a2en_d preset_d ssen_d ssbyp_d
+ bleed_d ready_d enbuf_d] ctrl_cosim
.model ctrl_cosim d_cosim simulation="$ROOT/build/cosim/ldo_ctrl_cosim.so" delay=100p

* Output levels
* The bridges swing 0 to 1.8 V whatever VIN is, and the kit buffers restore the VIN swing.
acout [t0_d t1_d t2_d t3_d t4_d half_d cal_d eq_d strobe_d hold_d a2en_d preset_d ssen_d ssbyp_d
+ bleed_d ready_d enbuf_d]
+ [t0_a t1_a t2_a t3_a t4_a half_a cal_a eq_a strobe_a hold_a a2en_a preset_a ssen_a ssbyp_a
+ bleed_a ready_a enbuf_a] logic_out
.model logic_out dac_bridge out_low=0 out_high=1.8 out_undef=0.9 t_rise=100p t_fall=100p

* Output drivers
xbuf_t0 t0_a VSS VSS VIN VIN T0 sky130_fd_sc_hd__buf_2
xbuf_t1 t1_a VSS VSS VIN VIN T1 sky130_fd_sc_hd__buf_2
xbuf_t2 t2_a VSS VSS VIN VIN T2 sky130_fd_sc_hd__buf_2
xbuf_t3 t3_a VSS VSS VIN VIN T3 sky130_fd_sc_hd__buf_2
xbuf_t4 t4_a VSS VSS VIN VIN T4 sky130_fd_sc_hd__buf_2
xbuf_half half_a VSS VSS VIN VIN HALF sky130_fd_sc_hd__buf_2
xbuf_cal cal_a VSS VSS VIN VIN CAL sky130_fd_sc_hd__buf_2
xbuf_eq eq_a VSS VSS VIN VIN EQ sky130_fd_sc_hd__buf_2
xbuf_strobe strobe_a VSS VSS VIN VIN STROBE sky130_fd_sc_hd__buf_2
xbuf_hold hold_a VSS VSS VIN VIN HOLD sky130_fd_sc_hd__buf_2
xbuf_a2en a2en_a VSS VSS VIN VIN A2EN sky130_fd_sc_hd__buf_2
xbuf_preset preset_a VSS VSS VIN VIN PRESET sky130_fd_sc_hd__buf_2
xbuf_ssen ssen_a VSS VSS VIN VIN SSEN sky130_fd_sc_hd__buf_2
xbuf_ssbyp ssbyp_a VSS VSS VIN VIN SSBYP sky130_fd_sc_hd__buf_2
xbuf_bleed bleed_a VSS VSS VIN VIN BLEED sky130_fd_sc_hd__buf_2
xbuf_ready ready_a VSS VSS VIN VIN READY sky130_fd_sc_hd__buf_2

* Enable of the analog blocks
* It is EN gated combinationally by the park phase, so it acts with no clock.
xbuf_en enbuf_a VSS VSS VIN VIN ENBUF sky130_fd_sc_hd__buf_2

.ends ldo_logic
