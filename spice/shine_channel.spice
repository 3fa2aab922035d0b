* SHINE energy channel, analog part
* Logic-side pins are 1.2 V levels; the level shifters drive the 3.3 V blocks.
.subckt shine_channel IN VCAL IBIAS VDD VDDD VSS CMP TRIG OVER PDH_RESET PDH_READ RAMP_RUN TRIG_AZ INJ

* bias and references
Xbias IBIAS IB_IN IB_SH IB_PDH IB_RAMP IB_CMP IB_TRIG VREF VBL VTH VINREF VRS VOVR VDD_BIAS VSS bias

* energy path
Xinput IN TIA VINREF IB_IN VDD_INPUT VSS input_stage
Xshaper TIA SH VREF IB_SH VDD_SHAPER VSS shaper
Xpdh SH HOLD READ_HV RESET_HV IB_PDH VDD_PDH VSS pdh
Xramp RAMP VRS RUN_HV IB_RAMP VDD_RAMP VSS ramp
Xcomparator HOLD RAMP RUN_HV CMP IB_CMP VDD_COMPARATOR VDDD_COMPARATOR VSS comparator
* trigger on SH, and over-range of HOLD against VOVR
Xtrigger SH HOLD VBL VTH VOVR AZ_HV TRIG OVER IB_TRIG VDD_TRIGGER VDDD_TRIGGER VSS trigger
Xinjector IN VCAL INJ_HV VDD_INJECTOR VSS injector

* control lines to 3.3 V
Xup_reset PDH_RESET RESET_HV VDD_UP VDDD_UP VSS level_up
Xup_read PDH_READ READ_HV VDD_UP VDDD_UP VSS level_up
Xup_run RAMP_RUN RUN_HV VDD_UP VDDD_UP VSS level_up
Xup_az TRIG_AZ AZ_HV VDD_UP VDDD_UP VSS level_up
Xup_inj INJ INJ_HV VDD_UP VDDD_UP VSS level_up

* each block's supplies through their own 0 V sources, so that the power bench can tell their currents apart
Vsense_bias VDD VDD_BIAS 0
Vsense_input VDD VDD_INPUT 0
Vsense_shaper VDD VDD_SHAPER 0
Vsense_pdh VDD VDD_PDH 0
Vsense_ramp VDD VDD_RAMP 0
Vsense_comparator VDD VDD_COMPARATOR 0
Vsense_comparator_logic VDDD VDDD_COMPARATOR 0
Vsense_trigger VDD VDD_TRIGGER 0
Vsense_trigger_logic VDDD VDDD_TRIGGER 0
Vsense_injector VDD VDD_INJECTOR 0
Vsense_up VDD VDD_UP 0
Vsense_up_logic VDDD VDDD_UP 0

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
