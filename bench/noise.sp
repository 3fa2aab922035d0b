* front end noise: input_stage and shaper with the sensor's 320 pF, output SH
.param kin=0.6 kref=0.832
.include bench/sensor.spice
VDD vdd_s 0 {vdd}
RDD vdd_s vdd 1
Ib1 vdd ib1 10u
Ib2 vdd ib2 10u
* references as from the bias ladder: fraction of vdd, 5 kOhm, 5 pF
VINS vins 0 {kin*vdd}
RINS vins vinref 5k
CINS vinref 0 5p
VRS vrs 0 {kref*vdd}
RRS vrs vref 5k
CRS vref 0 5p
* sensor with its 320 pF: 0.2 mA pulse for the peak; Iin is the noise input
Xs in 0 sensor ipk=0.2m start=1u
Iin 0 in dc 0 ac 1
X1 in tia vinref ib1 vdd 0 input_stage
X2 tia sh vref ib2 vdd 0 shaper
* peak detector input and trigger coupling capacitor
CL sh 0 3p

.control
set num_threads=1
* 0.2 mA peak above baseline from a transient
tran 0.2n 1.5u
meas tran base max v(sh) from=0.95u to=0.99u
meas tran shpk max v(sh) from=1u to=1.5u
let peak02_mv = (shpk - base)*1e3
* output noise integrated over 1 kHz to 1 GHz; the last argument asks for each source
noise v(sh) iin dec 20 1k 1g 1
setplot noise2
let rms_uv = onoise_total*1e6
* every term, for the post script's grouping by source
print all > noise_terms.txt
let noise_pct = 100*onoise_total/(tran1.shpk - tran1.base)
let peak = tran1.peak02_mv
echo "peak02_mv = $&peak"
echo "rms_uv = $&rms_uv"
echo "noise_pct = $&noise_pct"
.endc
.end
