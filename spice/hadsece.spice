.subckt hadsece PA PB VREC VSTORE LX1 LX2 CLK CLK_REQ RST_N SECE_EN
+ COUNT0 COUNT1 COUNT2 COUNT3 COUNT4 COUNT5 COUNT6 VCHIP VDIG VSS

* ANALOG BLOCKS
xbias IB_NVC IB_DIODE IB_PKD IB_SECE PG_H VCHIP VSS hadsece_bias
xnvc PA PB VREC HOLD_H PG_H IB_NVC VCHIP VSS hadsece_nvc
xdiode VREC VSTORE VM_H HOLD_H PG_H IB_DIODE VCHIP VSS hadsece_diode
xpkd VREC VM_H TRIG VM IB_PKD VCHIP VDIG VSS hadsece_pkd
xsece VREC LX1 LX2 VSTORE TG1_ON N1_ON N2_ON HOLD ZERO HOLD_H PG_H IB_SECE VCHIP VDIG VSS hadsece_sece

* WIRE LOADS
cw_vrec VREC VSS 2p
cw_hold_h HOLD_H VSS 0.5p
cw_pg_h PG_H VSS 0.5p
cw_vm_h VM_H VSS 0.2p
cw_trig TRIG VSS 0.1p
cw_vm VM VSS 0.1p

* SEQUENCER INPUT CELLS
xin_clk CLK VSS VSS VDIG VDIG clk_b sky130_fd_sc_hd__buf_1
xin_rst RST_N VSS VSS VDIG VDIG rst_b sky130_fd_sc_hd__buf_1
xin_trig TRIG VSS VSS VDIG VDIG trig_b sky130_fd_sc_hd__buf_1
xin_vm VM VSS VSS VDIG VDIG vm_b sky130_fd_sc_hd__buf_1
xin_zero ZERO VSS VSS VDIG VDIG zero_b sky130_fd_sc_hd__buf_1
xin_en SECE_EN VSS VSS VDIG VDIG en_b sky130_fd_sc_hd__buf_1
xin_c6 COUNT6 VSS VSS VDIG VDIG c6_b sky130_fd_sc_hd__buf_1
xin_c5 COUNT5 VSS VSS VDIG VDIG c5_b sky130_fd_sc_hd__buf_1
xin_c4 COUNT4 VSS VSS VDIG VDIG c4_b sky130_fd_sc_hd__buf_1
xin_c3 COUNT3 VSS VSS VDIG VDIG c3_b sky130_fd_sc_hd__buf_1
xin_c2 COUNT2 VSS VSS VDIG VDIG c2_b sky130_fd_sc_hd__buf_1
xin_c1 COUNT1 VSS VSS VDIG VDIG c1_b sky130_fd_sc_hd__buf_1
xin_c0 COUNT0 VSS VSS VDIG VDIG c0_b sky130_fd_sc_hd__buf_1

* SEQUENCER
* A single threshold keeps the bridge from passing an unknown level, which the RTL would
* count as a second clock edge.
aseq_in [clk_b rst_b trig_b vm_b zero_b en_b c6_b c5_b c4_b c3_b c2_b c1_b c0_b]
+ [clk_d rst_d trig_d vm_d zero_d en_d c6_d c5_d c4_d c3_d c2_d c1_d c0_d] hadsece_seq_in
aseq [clk_d rst_d trig_d vm_d zero_d en_d c6_d c5_d c4_d c3_d c2_d c1_d c0_d]
+ [tg1_d n1_d n2_d hold_d req_d] hadsece_seq_rtl
aseq_out [tg1_d n1_d n2_d hold_d req_d] [tg1_a n1_a n2_a hold_a req_a] hadsece_seq_out

.model hadsece_seq_in adc_bridge(in_low={vdig/2} in_high={vdig/2} rise_delay=10p fall_delay=10p)
.model hadsece_seq_rtl d_cosim simulation="ivlng" sim_args=["$ROOT/build/rtl/hadsece_seq.vvp"]
.model hadsece_seq_out dac_bridge(out_low=0 out_high={vdig} t_rise=100p t_fall=100p)

* SEQUENCER OUTPUT CELLS
xout_tg1 tg1_a VSS VSS VDIG VDIG TG1_ON sky130_fd_sc_hd__buf_2
xout_n1 n1_a VSS VSS VDIG VDIG N1_ON sky130_fd_sc_hd__buf_2
xout_n2 n2_a VSS VSS VDIG VDIG N2_ON sky130_fd_sc_hd__buf_2
xout_hold hold_a VSS VSS VDIG VDIG HOLD sky130_fd_sc_hd__buf_2
xout_req req_a VSS VSS VDIG VDIG CLK_REQ sky130_fd_sc_hd__buf_4

.ends hadsece
