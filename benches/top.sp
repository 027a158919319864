ingamp whole channel from power-up: code and mode at the pins, EMG gain, mode-change recovery
.include circuits/ingamp.spice
.param f0=101.318359375

vdd vdd 0 pwl(0 0 100u {vdd})
* the PTAT reference ramps up with the supply
bibias vdd ibias i=200n*(temper+273.15)/300.15*min(1, time/100u)
xdut inp inn outp outn ibias mode trim3 trim2 trim1 trim0 offset4 offset3 offset2 offset1 offset0 vdd 0 ingamp
cloadp outp 0 1p
cloadn outn 0 1p

* configuration logic, co-simulated in Icarus (make cosim compiles it); serial pins and the
* logic's outputs switch through 1 kOhm with 5 ns edges
* Frames: EMG code 9 at 1 ms, a nine-bit EOG frame at 15 ms that must change nothing,
* EOG at 30 ms and EMG again at 40 ms (tests/cases/top_frames.txt).
aframes [clk_d rst_d cs_d sdi_d] frames
.model frames d_source input_file="$ROOT/tests/cases/top_frames.txt"
aserial [clk_d rst_d cs_d sdi_d] [clk_a rst_a cs_a sdi_a] pin_driver
rclk clk_a clk 1k
rrst rst_a rst_n 1k
rcs cs_a cs_n 1k
rsdi sdi_a sdi 1k
areceive [clk rst_n cs_n sdi] [clk_l rst_l cs_l sdi_l] pin_receiver
actrl [clk_l rst_l cs_l sdi_l] [mode_l trim3_l trim2_l trim1_l trim0_l offset4_l offset3_l offset2_l offset1_l offset0_l] ctrl
.model ctrl d_cosim simulation="ivlng" sim_args=["$ROOT/build/cosim/ingamp_ctrl_top.vvp"]
aconfig [mode_l trim3_l trim2_l trim1_l trim0_l offset4_l offset3_l offset2_l offset1_l offset0_l]
+ [mode_d trim3_d trim2_d trim1_d trim0_d offset4_d offset3_d offset2_d offset1_d offset0_d] pin_driver
.model pin_driver dac_bridge out_low=0 out_high={vdd} t_rise=5n t_fall=5n
* One threshold: between two, adc_bridge passes an unknown level, and Icarus counts 0-x-1 as two
* rising clk edges.
.model pin_receiver adc_bridge in_low={0.5*vdd} in_high={0.5*vdd} rise_delay=1n fall_delay=1n
rmode mode_d mode 1k
rtrim3 trim3_d trim3 1k
rtrim2 trim2_d trim2 1k
rtrim1 trim1_d trim1 1k
rtrim0 trim0_d trim0 1k
roffset4 offset4_d offset4 1k
roffset3 offset3_d offset3 1k
roffset2 offset2_d offset2 1k
roffset1 offset1_d offset1 1k
roffset0 offset0_d offset0 1k

* 0.1 mV peak keeps the EOG interval linear
vcm cm_in 0 pwl(0 0 100u {vdd/2})
vinp sp cm_in sin(0 50u {f0})
vinn sn cm_in sin(0 50u {f0} 0 0 180)
rsp sp inp 10k
rsn sn inn 10k

.tran 10u 50m 0 10u uic

* gear integration: the trapezoidal rule lost its step on the bias line during the power-up
.option method=gear

.control
run

* EMG gain at f0 over the two whole periods before 3/f0 (29.6 ms), ahead of the EOG frame
let window_start = 1/101.318359375
let window_stop = 3/101.318359375
let sine = sin(2*pi*101.318359375*time)
let cosine = cos(2*pi*101.318359375*time)
let out_sine = v(outp,outn)*sine
let out_cosine = v(outp,outn)*cosine
let in_sine = v(inp,inn)*sine
let in_cosine = v(inp,inn)*cosine
meas tran out_i integ out_sine from=$&window_start to=$&window_stop
meas tran out_q integ out_cosine from=$&window_start to=$&window_stop
meas tran in_i integ in_sine from=$&window_start to=$&window_stop
meas tran in_q integ in_cosine from=$&window_start to=$&window_stop
let gain_emg_db = 20*log10(sqrt(out_i^2+out_q^2)/sqrt(in_i^2+in_q^2))
echo "gain_emg_db = $&gain_emg_db"

* configuration pins between the frames, for the post script's check
meas tran vdd_end find v(vdd) at=45m
meas tran mode_10ms find v(mode) at=10m
meas tran trim3_10ms find v(trim3) at=10m
meas tran trim0_10ms find v(trim0) at=10m
meas tran mode_25ms find v(mode) at=25m
meas tran mode_35ms find v(mode) at=35m
meas tran mode_45ms find v(mode) at=45m

let ocm = (v(outp)+v(outn))/2
set wr_singlescale
set wr_vecnames
wrdata top_wave.txt ocm
.endc
.end
