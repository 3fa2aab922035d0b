* input stage alone: mirror linearity from 1 to 25 mA DC, without probing a device by name
.param kin=0.6
VDD vdd_s 0 {vdd}
RDD vdd_s vdd 1
Ib vdd ib 10u
* reference as from the bias ladder: fraction of vdd, 5 kOhm, 5 pF
VINS vins 0 {kin*vdd}
RINS vins vinref 5k
CINS vinref 0 5p
* Iin is the anode current into IN
Iin 0 in dc 0
X1 in tia vinref ib vdd 0 input_stage
* the mirror's output is RT's current: a replica of RT (same w and l as in the schematic) sees
* RT's voltage and carries its current; a scale error of the replica cancels in the relative fit
ERT rt_low 0 tia 0 1
VRT vdd rt_sense 0
XRT rt_sense rt_low 0 rppd w=4e-6 l=15e-6 m=1 b=0
.save v(in) v(tia) i(vrt)
.control
set num_threads=1
* input current 0.2 to 25 mA in 0.2 mA steps; straight line a + b*Iin fitted by least squares
* over 1 to 25 mA; mirror_dev_pct is the largest |Iout - a - b*Iin| / (a + b*Iin) * 100 there
dc iin 0.2m 25m 0.2m
let iout = i(vrt)
let ii = "i-sweep"
let np = length(ii)
let sel = ii ge 0.99e-3
let ns = mean(sel)*np
let sx = mean(sel*ii)*np
let sy = mean(sel*iout)*np
let sxx = mean(sel*ii*ii)*np
let sxy = mean(sel*ii*iout)*np
let b = (ns*sxy - sx*sy)/(ns*sxx - sx*sx)
let a = (sy - b*sx)/ns
let dev = sel*abs(iout - a - b*ii)/(a + b*ii)*100
let mirror_dev_pct = vecmax(dev)
let mirror_ratio = 1/b
* IN shift from 0.2 mA to 20 mA (index 99 is 20 mA)
let in_shift20_mv = (v(in)[99] - v(in)[0])*1e3
echo "mirror_dev_pct = $&mirror_dev_pct"
echo "mirror_ratio = $&mirror_ratio"
echo "in_shift20_mv = $&in_shift20_mv"
.endc
.end
