* counter_agree.sp  test-mode count of the whole circuit, counter as RTL
.include vfc_fixture.inc

* ---- FOUT load: the counter's toggle flip-flop -----------------------------
XLOAD fout_q fout_qn fout fout_qn vddl vddl 0 sg13g2_dfrbp_1
CWFOUT fout 0 20f

* ---- test mode: TSEL = 10, VIN at 0 V --------------------------------------
VINS vin_src 0 0
RVIN vin_src vin 50
VTS0 tsel0_src 0 0
RTS0 tsel0_src tsel0 50
VTS1 tsel1_src 0 pwl(0 0 200n {vdd})
RTS1 tsel1_src tsel1 50

* ---- tester clock at 10 MHz and reset --------------------------------------
VCLK clk_src 0 pulse(0 {vddl} 20n 1n 1n 49n 100n)
RCLK clk_src clk 50
VRST rst_src 0 pwl(0 0 0.3u 0 0.301u {vddl})
RRST rst_src rst_n 50

* pin loads of the synthesised counter
CCLK clk 0 180f      $ 57 flip-flop clock pins of 2.8 fF and the wire
CRST rst_n 0 15f     $ two RESET_B pins of 5.1 fF and the wire
CSDO sdo 0 10f
CSFRM sfrm 0 10f

* ---- test counter: rtl/vfc_counter.sv in Icarus ----------------------------
* One threshold at half of VDDL: a band between in_low and in_high reads as X,
* and 0 to X to 1 is two rising edges for the RTL's FOUT flip-flop.
.model counter_in adc_bridge in_low={vddl/2} in_high={vddl/2}
+ rise_delay=1p fall_delay=1p
.model counter_out dac_bridge out_low=0 out_high={vddl} t_rise=0.1n t_fall=0.1n
.model counter_rtl d_cosim simulation="ivlng" sim_args=["counter_cosim.vvp"]
+ delay=10p

* WSEL = 0100, the shortest window of 16 CLK cycles
ACNTIN [clk rst_n 0 vddl 0 0 fout] [clk_d rst_d wsel3 wsel2 wsel1 wsel0 fout_d] counter_in
ACNT [clk_d rst_d wsel3 wsel2 wsel1 wsel0 fout_d] [sdo_d sfrm_d] counter_rtl
ACNTOUT [sdo_d sfrm_d] [sdo sfrm] counter_out

* ---- start near the working point ------------------------------------------
* VINT would otherwise start from a rail, and reaching the threshold from
* VDDA takes over 20 us at full scale.
.ic v(xdut.vint)=1.06 v(xdut.vg)=0

* Reset is released at 0.3 us and the first word is loaded at 2.02 us. The
* run ends after nine words of 1.6 us have been shifted out, so that seven
* follow the two that a tester discards.
.control
set num_threads=1
shell iverilog -g2012 -s vfc_counter_cosim -o counter_cosim.vvp $ROOT/tb/vfc_counter_cosim.sv $ROOT/rtl/vfc_counter.sv
save v(vddl) v(clk) v(rst_n) v(fout) v(sdo) v(sfrm)
tran 0.5n 16.5u 0 5n uic

set wr_singlescale
set wr_vecnames
wrdata counter_agree.dat v(vddl) v(clk) v(rst_n) v(fout) v(sdo) v(sfrm)
.endc
.end
