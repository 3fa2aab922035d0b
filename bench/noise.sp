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
* each source in uV rms at SH: root sum of squares of its noise terms
let n2_rt = 0
let n2_ri_rpz = 0
let n2_rf = 0
let n2_amp = 0
set resistor_terms = ( "body thermal noise" "body 1/f noise" "end 1 resistance thermal noise" "end 2 resistance thermal noise" )
foreach term $resistor_terms
  let n2_rt = n2_rt + "onoise_total_n.x1.xrt.nr1_$term"^2
  let n2_ri_rpz = n2_ri_rpz + "onoise_total_n.x2.xri.nr1_$term"^2 + "onoise_total_n.x2.xrpz.nr1_$term"^2
  let n2_rf = n2_rf + "onoise_total_n.x2.xrf.nr1_$term"^2
  let n2_amp = n2_amp + "onoise_total_n.x2.xrc.nr1_$term"^2
end
foreach device xmb0.nsg13_hv_nmos xmt.nsg13_hv_nmos xmn.nsg13_hv_nmos xmi1.nsg13_hv_nmos xmi2.nsg13_hv_nmos xml1.nsg13_hv_pmos xml2.nsg13_hv_pmos xmo.nsg13_hv_pmos
  foreach term _flicker _idid _igig _rgate _rbulk _rwell _ibd _ibs
    let n2_amp = n2_amp + "onoise_total_n.x2.$device$term"^2
  end
end
let n2_ref = "onoise_total_rrs_thermal"^2 + "onoise_total_rins_thermal"^2
* the input stage is the rest of the total, so its device list is not repeated here
let n2_input = onoise_total^2 - n2_rt - n2_ri_rpz - n2_rf - n2_amp - n2_ref
let noise_input_uv = sqrt(n2_input)*1e6
let noise_rt_uv = sqrt(n2_rt)*1e6
let noise_ri_rpz_uv = sqrt(n2_ri_rpz)*1e6
let noise_rf_uv = sqrt(n2_rf)*1e6
let noise_amp_uv = sqrt(n2_amp)*1e6
let noise_ref_uv = sqrt(n2_ref)*1e6
let noise_pct = 100*onoise_total/(tran1.shpk - tran1.base)
let peak = tran1.peak02_mv
echo "peak02_mv = $&peak"
echo "rms_uv = $&rms_uv"
echo "noise_input_uv = $&noise_input_uv"
echo "noise_rt_uv = $&noise_rt_uv"
echo "noise_ri_rpz_uv = $&noise_ri_rpz_uv"
echo "noise_rf_uv = $&noise_rf_uv"
echo "noise_amp_uv = $&noise_amp_uv"
echo "noise_ref_uv = $&noise_ref_uv"
echo "noise_pct = $&noise_pct"
.endc
.end
