* comparator: trip point (RAMP minus HOLD when OUT falls) against the held level, one instance
* Each level runs as in the channel: HOLD steps while RUN is low, a READ-like 100 ns, then RUN rises
* and the ramp, a current into 4 pF, rises from VRS at 1.38 V/us; RUN falls 80 ns after the
* ramp reaches the level, and the ramp returns to VRS through 20 kOhm. bench/trip.py fits the trips.
* supplies and bias ramp up in 200 ns: the cell's latches have no operating point of their own
VDD vdd 0 pwl(0 0 200n {vdd})
VDDD vddd 0 pwl(0 0 200n {vddd})
RDD vdd vdd_c 1
RDDD vddd vddd_c 1
Ib vdd_c ib pwl(0 0 200n 10u)
.param vrs=0.4 slope=1.38e6 cramp=4p tread=100n tmargin=80n treset=300n
* levels: 25 from the pedestal (0.45 V) to 2.2 V, then one over the range
.param l1=0.4500
.param l2=0.5229
.param l3=0.5958
.param l4=0.6687
.param l5=0.7417
.param l6=0.8146
.param l7=0.8875
.param l8=0.9604
.param l9=1.0333
.param l10=1.1062
.param l11=1.1792
.param l12=1.2521
.param l13=1.3250
.param l14=1.3979
.param l15=1.4708
.param l16=1.5437
.param l17=1.6167
.param l18=1.6896
.param l19=1.7625
.param l20=1.8354
.param l21=1.9083
.param l22=1.9812
.param l23=2.0542
.param l24=2.1271
.param l25=2.2000
.param l26=2.9000
* start of each level's READ; its ramp runs to the crossing and a margin, then resets
.param s1=500n
.param s2={s1+tread+(l1-vrs)/slope+tmargin+treset}
.param s3={s2+tread+(l2-vrs)/slope+tmargin+treset}
.param s4={s3+tread+(l3-vrs)/slope+tmargin+treset}
.param s5={s4+tread+(l4-vrs)/slope+tmargin+treset}
.param s6={s5+tread+(l5-vrs)/slope+tmargin+treset}
.param s7={s6+tread+(l6-vrs)/slope+tmargin+treset}
.param s8={s7+tread+(l7-vrs)/slope+tmargin+treset}
.param s9={s8+tread+(l8-vrs)/slope+tmargin+treset}
.param s10={s9+tread+(l9-vrs)/slope+tmargin+treset}
.param s11={s10+tread+(l10-vrs)/slope+tmargin+treset}
.param s12={s11+tread+(l11-vrs)/slope+tmargin+treset}
.param s13={s12+tread+(l12-vrs)/slope+tmargin+treset}
.param s14={s13+tread+(l13-vrs)/slope+tmargin+treset}
.param s15={s14+tread+(l14-vrs)/slope+tmargin+treset}
.param s16={s15+tread+(l15-vrs)/slope+tmargin+treset}
.param s17={s16+tread+(l16-vrs)/slope+tmargin+treset}
.param s18={s17+tread+(l17-vrs)/slope+tmargin+treset}
.param s19={s18+tread+(l18-vrs)/slope+tmargin+treset}
.param s20={s19+tread+(l19-vrs)/slope+tmargin+treset}
.param s21={s20+tread+(l20-vrs)/slope+tmargin+treset}
.param s22={s21+tread+(l21-vrs)/slope+tmargin+treset}
.param s23={s22+tread+(l22-vrs)/slope+tmargin+treset}
.param s24={s23+tread+(l23-vrs)/slope+tmargin+treset}
.param s25={s24+tread+(l24-vrs)/slope+tmargin+treset}
.param s26={s25+tread+(l25-vrs)/slope+tmargin+treset}
.param tstop={s26+tread+(l26-vrs)/slope+tmargin+200n}
Vlevel level 0 pwl(0 {l1}
+ {s2} {l1} {s2+1n} {l2}
+ {s3} {l2} {s3+1n} {l3}
+ {s4} {l3} {s4+1n} {l4}
+ {s5} {l4} {s5+1n} {l5}
+ {s6} {l5} {s6+1n} {l6}
+ {s7} {l6} {s7+1n} {l7}
+ {s8} {l7} {s8+1n} {l8}
+ {s9} {l8} {s9+1n} {l9}
+ {s10} {l9} {s10+1n} {l10}
+ {s11} {l10} {s11+1n} {l11}
+ {s12} {l11} {s12+1n} {l12}
+ {s13} {l12} {s13+1n} {l13}
+ {s14} {l13} {s14+1n} {l14}
+ {s15} {l14} {s15+1n} {l15}
+ {s16} {l15} {s16+1n} {l16}
+ {s17} {l16} {s17+1n} {l17}
+ {s18} {l17} {s18+1n} {l18}
+ {s19} {l18} {s19+1n} {l19}
+ {s20} {l19} {s20+1n} {l20}
+ {s21} {l20} {s21+1n} {l21}
+ {s22} {l21} {s22+1n} {l22}
+ {s23} {l22} {s23+1n} {l23}
+ {s24} {l23} {s24+1n} {l24}
+ {s25} {l24} {s25+1n} {l25}
+ {s26} {l25} {s26+1n} {l26})
Vrun run_source 0 pwl(0 0
+ {s1+tread} 0 {s1+tread+1n} {vdd} {s1+tread+(l1-vrs)/slope+tmargin} {vdd} {s1+tread+(l1-vrs)/slope+tmargin+1n} 0
+ {s2+tread} 0 {s2+tread+1n} {vdd} {s2+tread+(l2-vrs)/slope+tmargin} {vdd} {s2+tread+(l2-vrs)/slope+tmargin+1n} 0
+ {s3+tread} 0 {s3+tread+1n} {vdd} {s3+tread+(l3-vrs)/slope+tmargin} {vdd} {s3+tread+(l3-vrs)/slope+tmargin+1n} 0
+ {s4+tread} 0 {s4+tread+1n} {vdd} {s4+tread+(l4-vrs)/slope+tmargin} {vdd} {s4+tread+(l4-vrs)/slope+tmargin+1n} 0
+ {s5+tread} 0 {s5+tread+1n} {vdd} {s5+tread+(l5-vrs)/slope+tmargin} {vdd} {s5+tread+(l5-vrs)/slope+tmargin+1n} 0
+ {s6+tread} 0 {s6+tread+1n} {vdd} {s6+tread+(l6-vrs)/slope+tmargin} {vdd} {s6+tread+(l6-vrs)/slope+tmargin+1n} 0
+ {s7+tread} 0 {s7+tread+1n} {vdd} {s7+tread+(l7-vrs)/slope+tmargin} {vdd} {s7+tread+(l7-vrs)/slope+tmargin+1n} 0
+ {s8+tread} 0 {s8+tread+1n} {vdd} {s8+tread+(l8-vrs)/slope+tmargin} {vdd} {s8+tread+(l8-vrs)/slope+tmargin+1n} 0
+ {s9+tread} 0 {s9+tread+1n} {vdd} {s9+tread+(l9-vrs)/slope+tmargin} {vdd} {s9+tread+(l9-vrs)/slope+tmargin+1n} 0
+ {s10+tread} 0 {s10+tread+1n} {vdd} {s10+tread+(l10-vrs)/slope+tmargin} {vdd} {s10+tread+(l10-vrs)/slope+tmargin+1n} 0
+ {s11+tread} 0 {s11+tread+1n} {vdd} {s11+tread+(l11-vrs)/slope+tmargin} {vdd} {s11+tread+(l11-vrs)/slope+tmargin+1n} 0
+ {s12+tread} 0 {s12+tread+1n} {vdd} {s12+tread+(l12-vrs)/slope+tmargin} {vdd} {s12+tread+(l12-vrs)/slope+tmargin+1n} 0
+ {s13+tread} 0 {s13+tread+1n} {vdd} {s13+tread+(l13-vrs)/slope+tmargin} {vdd} {s13+tread+(l13-vrs)/slope+tmargin+1n} 0
+ {s14+tread} 0 {s14+tread+1n} {vdd} {s14+tread+(l14-vrs)/slope+tmargin} {vdd} {s14+tread+(l14-vrs)/slope+tmargin+1n} 0
+ {s15+tread} 0 {s15+tread+1n} {vdd} {s15+tread+(l15-vrs)/slope+tmargin} {vdd} {s15+tread+(l15-vrs)/slope+tmargin+1n} 0
+ {s16+tread} 0 {s16+tread+1n} {vdd} {s16+tread+(l16-vrs)/slope+tmargin} {vdd} {s16+tread+(l16-vrs)/slope+tmargin+1n} 0
+ {s17+tread} 0 {s17+tread+1n} {vdd} {s17+tread+(l17-vrs)/slope+tmargin} {vdd} {s17+tread+(l17-vrs)/slope+tmargin+1n} 0
+ {s18+tread} 0 {s18+tread+1n} {vdd} {s18+tread+(l18-vrs)/slope+tmargin} {vdd} {s18+tread+(l18-vrs)/slope+tmargin+1n} 0
+ {s19+tread} 0 {s19+tread+1n} {vdd} {s19+tread+(l19-vrs)/slope+tmargin} {vdd} {s19+tread+(l19-vrs)/slope+tmargin+1n} 0
+ {s20+tread} 0 {s20+tread+1n} {vdd} {s20+tread+(l20-vrs)/slope+tmargin} {vdd} {s20+tread+(l20-vrs)/slope+tmargin+1n} 0
+ {s21+tread} 0 {s21+tread+1n} {vdd} {s21+tread+(l21-vrs)/slope+tmargin} {vdd} {s21+tread+(l21-vrs)/slope+tmargin+1n} 0
+ {s22+tread} 0 {s22+tread+1n} {vdd} {s22+tread+(l22-vrs)/slope+tmargin} {vdd} {s22+tread+(l22-vrs)/slope+tmargin+1n} 0
+ {s23+tread} 0 {s23+tread+1n} {vdd} {s23+tread+(l23-vrs)/slope+tmargin} {vdd} {s23+tread+(l23-vrs)/slope+tmargin+1n} 0
+ {s24+tread} 0 {s24+tread+1n} {vdd} {s24+tread+(l24-vrs)/slope+tmargin} {vdd} {s24+tread+(l24-vrs)/slope+tmargin+1n} 0
+ {s25+tread} 0 {s25+tread+1n} {vdd} {s25+tread+(l25-vrs)/slope+tmargin} {vdd} {s25+tread+(l25-vrs)/slope+tmargin+1n} 0
+ {s26+tread} 0 {s26+tread+1n} {vdd} {s26+tread+(l26-vrs)/slope+tmargin} {vdd} {s26+tread+(l26-vrs)/slope+tmargin+1n} 0)
* HOLD: the peak detector's output in READ, through 1 kOhm onto its 1 pF
Rlevel level inp 1k
Chold inp 0 1p
* RUN_HV from a level shifter: 1 ns edges through 500 Ohm
Rrun run_source run 500
* ramp: 5.52 uA into 4 pF while RUN is high, held on VRS through 20 kOhm while it is low
Cramp inn 0 {cramp}
Bramp 0 inn I = {slope*cramp}*min(max(v(run)/{vdd}, 0), 1) + (1 - min(max(v(run)/{vdd}, 0), 1))*({vrs} - v(inn))/20k
Xcomparator inp inn run out ib vdd_c vddd_c 0 comparator
* adc_bridge load
CL out 0 10f
.save v(inp) v(inn) v(run) v(out) i(VDD)
.tran 0.2n {tstop} 0 1n
.control
run
wrdata comparator.txt v(inp) v(inn) v(run) v(out) i(VDD)
.endc
.end
