* noise deck for the grouping tests
X1 in tia vinref ib1 vdd 0 input_stage
X2 tia sh vref ib2 vdd 0 shaper
RRS vrs vref 5k
.end
