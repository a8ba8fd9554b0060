* spelter_trip top level and its analog front end

* core, sample-and-hold and comparator with their drivers; the short benches
* run this without the sequencer
.subckt spelter_front VDD VSS RESET SAMPLE CLEAR TSEL_Q CMP VB VH

* drivers from the sequencer
XIRST RESET VSS VSS VDD VDD RESETB sky130_fd_sc_hd__inv_1
XBTS TSEL_Q VSS VSS VDD VDD TSELK sky130_fd_sc_hd__buf_1
* sample opens only once the clear's far side is back at vdd: break before make,
* or vb would discharge through both switches for the length of the edge
XBSA SAMPLE CLEARB VSS VSS VDD VDD SAMPLEP sky130_fd_sc_hd__and2_1
XISA SAMPLEP VSS VSS VDD VDD SAMPLEB sky130_fd_sc_hd__inv_1
XBCL CLEAR VSS VSS VDD VDD CLEARP sky130_fd_sc_hd__buf_1
XICL CLEARP VSS VSS VDD VDD CLEARB sky130_fd_sc_hd__inv_1

* analog blocks; vg closes the loop at the top level
XCORE VDD VSS RESETB TSELK VB VB ctscore
XSH VDD VSS VB SAMPLEP SAMPLEB CLEARP CLEARB VH sh
XCMP VDD VSS VH CMP schmitt

* wire estimates between blocks
CWRB RESETB VSS 2f
CWTK TSELK VSS 2f
CWSP SAMPLEP VSS 2f
CWSB SAMPLEB VSS 2f
CWCL CLEARP VSS 2f
CWCB CLEARB VSS 2f
CWVH VH VSS 1f
CWCM CMP VSS 3f
.ends spelter_front

.subckt spelter_trip VDD VSS CLK RST_N TSEL OVT VALID
* clock buffer: a slow edge at the pin reaches the flip-flops' inner clock
* inverters at different times, and the synchroniser then misses hold
XBCK CLK VSS VSS VDD VDD CLKB sky130_fd_sc_hd__clkbuf_1
XSEQ CLKB RST_N TSEL CMP RESET SAMPLE CLEAR TSEL_Q OVTI VALIDI VDD VSS seq
XFRONT VDD VSS RESET SAMPLE CLEAR TSEL_Q CMP VB VH spelter_front

CWCK CLKB VSS 5f

* pin drivers
XBOV OVTI VSS VSS VDD VDD OVT sky130_fd_sc_hd__buf_2
XBVA VALIDI VSS VSS VDD VDD VALID sky130_fd_sc_hd__buf_2
.ends spelter_trip

* the same top level with the sequencer's gate netlist co-simulated in icarus
* (model seq_gates, d_cosim, defined by the deck); the kit cells around it stay
* transistors, so the analog blocks see their own edges
.subckt spelter_trip_cosim VDD VSS CLK RST_N TSEL OVT VALID
XBCK CLK VSS VSS VDD VDD CLKB sky130_fd_sc_hd__clkbuf_1
XFRONT VDD VSS RESET SAMPLE CLEAR TSEL_Q CMP VB VH spelter_front

ABIN [CLKB RST_N TSEL CMP] [DCLK DRSTN DTSEL DCMP] seq_adc
ASEQ [DCMP DTSEL DRSTN DCLK] [DVALID DOVT DTSELQ DCLEAR DSAMPLE DRESET] seq_gates
ABOUT [DRESET DSAMPLE DCLEAR DTSELQ DOVT DVALID] [RESET SAMPLE CLEAR TSEL_Q OVTI VALIDI] seq_dac
.model seq_adc adc_bridge(in_low={0.5*vdd} in_high={0.5*vdd})
.model seq_dac dac_bridge(out_low=0 out_high={vdd} t_rise=0.1n t_fall=0.1n)

* the sequencer's input pins (kit liberty, tt) and wires, as in the
* transistor netlist: nine clock pins, nine resets, one mux input each
CPCK CLKB VSS 16f
CPRS RST_N VSS 32f
CPTS TSEL VSS 2f
CPCM CMP VSS 2f
CWCK CLKB VSS 15f
CWRS RST_N VSS 10f
CWTS TSEL VSS 2f
CWCM CMP VSS 2f

* pin drivers
XBOV OVTI VSS VSS VDD VDD OVT sky130_fd_sc_hd__buf_2
XBVA VALIDI VSS VSS VDD VDD VALID sky130_fd_sc_hd__buf_2
.ends spelter_trip_cosim
