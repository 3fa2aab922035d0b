* SHINE energy channel, analog part
* Logic-side pins are 1.2 V levels; the level shifters drive the 3.3 V blocks.
.subckt shine_channel IN VCAL IBIAS VDD VDDD VSS CMP TRIG OVER PDH_RESET PDH_READ RAMP_RUN TRIG_AZ INJ

* bias and references
Xbias IBIAS IB_IN IB_SH IB_PDH IB_RAMP IB_CMP IB_TRIG VREF VBL VTH VINREF VRS VOVR VDD VSS bias

* energy path
Xinput IN TIA VINREF IB_IN VDD VSS input_stage
Xshaper TIA SH VREF IB_SH VDD VSS shaper
Xpdh SH HOLD READ_HV RESET_HV IB_PDH VDD VSS pdh
Xramp RAMP VRS RUN_HV IB_RAMP VDD VSS ramp
Xcomparator HOLD RAMP RUN_HV CMP IB_CMP VDD VDDD VSS comparator
* trigger on SH, and over-range of HOLD against VREF
Xtrigger SH HOLD VBL VTH VOVR AZ_HV TRIG OVER IB_TRIG VDD VDDD VSS trigger
Xinjector IN VCAL INJ_HV VDD VSS injector

* control lines to 3.3 V
Xup_reset PDH_RESET RESET_HV VDD VDDD VSS level_up
Xup_read PDH_READ READ_HV VDD VDDD VSS level_up
Xup_run RAMP_RUN RUN_HV VDD VDDD VSS level_up
Xup_az TRIG_AZ AZ_HV VDD VDDD VSS level_up
Xup_inj INJ INJ_HV VDD VDDD VSS level_up

* supply decoupling, 20 pF each
* Without it ngspice loses its timestep at the gate-level sequencer's clock edges.
Xdecap_analog VDD VSS cap_cmim w=115e-6 l=115e-6 m=1
Xdecap_logic VDDD VSS cap_cmim w=115e-6 l=115e-6 m=1

* estimated wire loads between blocks
Cwire_tia TIA VSS 30f
Cwire_sh SH VSS 60f
Cwire_hold HOLD VSS 30f
Cwire_ramp RAMP VSS 30f
Cwire_in IN VSS 100f
.ends shine_channel
