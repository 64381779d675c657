Gavot transimpedance stage testbench

* supplies, one per instance
vdd_loaded vdd_loaded 0 {vdd}
vdd_forced vdd_forced 0 {vdd}

* bias mirrors for the start-up bleeds, 20 uA references
vdd_bias vdd_bias 0 {vdd}
iref_n vdd_bias nb 20u
xnref nb nb 0 0 sky130_fd_pr__nfet_g5v0d10v5 w=10 l=1 as=2.9 ad=2.9 ps=20.58 pd=20.58
iref_p pb 0 20u
xpref pb pb vdd_bias vdd_bias sky130_fd_pr__pfet_g5v0d10v5 w=20 l=1 as=5.8 ad=5.8 ps=40.58 pd=40.58

* loaded gain node
* The 1 kH inductor is the DC servo. It holds g at vdd/2, carries the offset current and opens above a few kHz.
* The signal is split between the inputs with opposite signs, so 1 A of ac drive is 1 A of I_dtop - I_dbot.
xloaded dtop_loaded dbot_loaded g_loaded nb pb vdd_loaded 0 gavot_tia
isink_loaded dtop_loaded 0 dc 0.17m ac 0.5
isource_loaded 0 dbot_loaded dc 0.17m ac 0.5 180
cstage g_loaded 0 0.15p
lhold g_loaded hold 1k
vhold hold 0 {vdd/2}

* forced gain node
xforced dtop_forced dbot_forced g_forced nb pb vdd_forced 0 gavot_tia
isink_forced dtop_forced 0 dc 0.17m ac 0.5
isource_forced 0 dbot_forced dc 0.17m ac 0.5 180
vforce g_forced 0 dc {vdd/2} ac 0

.control
echo "block_tia: operating point"
op
set op_plot = $curplot
let vmid_v = v(hold)
let dtop_v = v(dtop_loaded)
let dbot_v = v(dbot_loaded)
* idd_ma includes the 0.17 mA that the dtop sink draws through the top diode
let idd_ma = -i(vdd_loaded)*1e3
let idd_own_ma = idd_ma - 0.17
let offset_ua = i(vhold)*1e6
let i_inm_ua = offset_ua/2
echo "dtop_v = $&dtop_v"
echo "dbot_v = $&dbot_v"
echo "idd_ma = $&idd_ma"
echo "idd_own_ma = $&idd_own_ma"
echo "offset_ua = $&offset_ua"
echo "i_inm_ua = $&i_inm_ua"
print v(xloaded.top_cas) v(xloaded.top_hand) v(xloaded.top_wilson) v(xloaded.top_wgate)
print v(xloaded.bot_cas) v(xloaded.bot_hand) v(xloaded.bot_wilson) v(xloaded.bot_wgate)

echo "block_tia: differential ac"
ac dec 40 1k 3g
let zt = v(g_loaded)
let gain = i(vforce)
let gain_db = db(gain)
let phase = 180/pi*cph(gain)
let cap = imag(gain/zt)/(2*pi*frequency)
let ztmag = abs(zt)
let gain_mag = abs(gain)
meas ac current_ratio find gain_mag at=1e6
meas ac zt_1mhz find ztmag at=1e6
meas ac cg find cap at=1e6
meas ac phase_low find phase at=1e3
meas ac phase_40mhz find phase at=40e6
meas ac gain_peak_db max gain_db

* report the lag as a positive angle, and fp2 where it reaches 45 degrees
let phase_excess = phase - phase_low
meas ac fp2 when phase_excess=-45
let zt_1mhz_kohm = zt_1mhz/1e3
let cg_pf = cg*1e12
let excess_phase_40mhz_deg = phase_low - phase_40mhz
let fp2_mhz = fp2/1e6
echo "current_ratio = $&current_ratio"
echo "zt_1mhz_kohm = $&zt_1mhz_kohm"
echo "cg_pf = $&cg_pf"
echo "excess_phase_40mhz_deg = $&excess_phase_40mhz_deg"
echo "fp2_mhz = $&fp2_mhz"
echo "gain_peak_db = $&gain_peak_db"

* turnaround poles, where the diode node impedance lags by 45 degrees
let phase_dtop = 180/pi*cph(-v(dtop_loaded))
let phase_dbot = 180/pi*cph(-v(dbot_loaded))
meas ac pole_dtop when phase_dtop=-45
meas ac pole_dbot when phase_dbot=-45
let pole_dtop_mhz = pole_dtop/1e6
let pole_dbot_mhz = pole_dbot/1e6
echo "pole_dtop_mhz = $&pole_dtop_mhz"
echo "pole_dbot_mhz = $&pole_dbot_mhz"

echo "block_tia: top side alone"
alter @isource_forced[acmag] = 0
alter @isink_forced[acmag] = 1
ac dec 40 1k 3g
let phase = 180/pi*cph(i(vforce))
meas ac phase_low find phase at=1e3
meas ac phase_40mhz find phase at=40e6
let excess_phase_top_deg = phase_low - phase_40mhz
echo "excess_phase_top_40mhz_deg = $&excess_phase_top_deg"

echo "block_tia: bottom side alone"
alter @isink_forced[acmag] = 0
alter @isource_forced[acmag] = 1
ac dec 40 1k 3g
let phase = 180/pi*cph(i(vforce))
meas ac phase_low find phase at=1e3
meas ac phase_40mhz find phase at=40e6
let excess_phase_bottom_deg = phase_low - phase_40mhz
echo "excess_phase_bottom_40mhz_deg = $&excess_phase_bottom_deg"

echo "block_tia: gain node sweep"
let vmid_v = {$op_plot}.vmid_v
let sweep_high = vmid_v*2 - 0.5
let point_low = vmid_v - 0.1
let point_high = vmid_v + 0.1
set vmid_value = $&vmid_v
set sweep_high = $&sweep_high
set point_low = $&point_low
set point_high = $&point_high
dc vforce 0.5 $sweep_high 0.01
let ig_base = i(vforce)
set base_plot = $curplot
meas dc i_low find i(vforce) at=$point_low
meas dc i_high find i(vforce) at=$point_high
let rg_kohm = 0.2/(i_low - i_high)/1e3
echo "rg_kohm = $&rg_kohm"

* step the input by 10 uA differential
* The linear range ends where the incremental gain falls 2 % from its value at vdd/2.
alter @isink_forced[dc] = 0.175m
alter @isource_forced[dc] = 0.165m
dc vforce 0.5 $sweep_high 0.01
let gain_dc = (i(vforce) - {$base_plot}.ig_base)/10u
meas dc gain_mid find gain_dc at=$vmid_value
let gain_error = abs(gain_dc/gain_mid - 1)
meas dc g_min_v when gain_error=0.02 cross=1
meas dc g_max_v when gain_error=0.02 cross=last
echo "gain_dc_mid = $&gain_mid"
echo "g_min_v = $&g_min_v"
echo "g_max_v = $&g_max_v"

* repeat the operating point at 0 C and 85 C
* Keep this last because it leaves the temperature changed.
echo "block_tia: offset drift"
option temp=0
op
let i_inm_cold = i(vhold)*1e6/2
set i_inm_cold = $&i_inm_cold
option temp=85
op
let i_inm_hot = i(vhold)*1e6/2
let i_inm_0c_ua = $i_inm_cold
let i_inm_85c_ua = i_inm_hot
let i_inm_drift_ua = abs(i_inm_hot - $i_inm_cold)
echo "i_inm_0c_ua = $&i_inm_0c_ua"
echo "i_inm_85c_ua = $&i_inm_85c_ua"
echo "i_inm_drift_ua = $&i_inm_drift_ua"
.endc
.end
