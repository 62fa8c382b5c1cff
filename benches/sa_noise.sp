sense amplifier input-referred noise, estimated from .noise in the integration phase with SAE high
.include build/bench/sense_amp_integration.spice
.option num_threads=1

.param and_level={vdd-0.12} nor_level={vdd-0.4}

* supply and SAE driver; SAE is high for the operating point and the noise runs,
* and rises at 1 ns in the transient that times the integration
vdd vdd 0 {vdd}
vclock clock_source 0 dc 0 pwl(0 {vdd} 1n {vdd} 1.05n 0)
rclock clock_source clock 1k
xdriver sae clock vdd 0 sg13g2_inv_2
csae sae 0 10f

* The input lines are a bitline's capacitance behind a low source resistance. The
* resistors are noiseless because they stand for the line, whose noise is not the amplifier's.

* amplifier as built, for the transient; 10 mV apart so that it decides
vp source_p 0 pwl(0 {and_level+5m} 10n {and_level+5m})
vn source_n 0 pwl(0 {and_level-5m} 10n {and_level-5m})
rp source_p inp 1k noisy=0
rn source_n inn 1k noisy=0
cp inp 0 20f
cn inn 0 20f
xamp inp inn sae out outb vdd 0 sense_amp
cout out 0 5f
coutb outb 0 5f

* Amplifier in its integration phase for the noise runs. The drains are held through
* noiseless 100 ohm resistors, which stand for the drain capacitance's charge and add no
* noise of their own. The control section sets the hold level from the transient.
vip noise_source_p 0 dc {and_level} ac 1
vin noise_source_n 0 dc {and_level}
rip noise_source_p noise_p 1k noisy=0
rin noise_source_n noise_n 1k noisy=0
cip noise_p 0 20f
cin noise_n 0 20f
vhold hold 0 {vdd}
rhp hold noise_drain_p 100 noisy=0
rhn hold noise_drain_n 100 noisy=0
xint noise_p noise_n sae noise_out noise_outb vdd 0 noise_drain_p noise_drain_n sense_amp_integration
cnout noise_out 0 5f
cnoutb noise_outb 0 5f

.control
* integration time
* The integration ends when the faster drain falls through the release devices' threshold,
* which is read from the devices themselves so that it follows the corner. Below it the
* release devices are off and the latch nodes are on their own. A boxcar integration over
* t has a noise bandwidth of 1/(2 t).
save all @n.xamp.xmhp.nsg13_lv_nmos[vth] @n.xamp.xmhn.nsg13_lv_nmos[vth]
tran 2p 4n
let supply = v(vdd)[0]
let half = supply / 2
let release_vth = (@n.xamp.xmhp.nsg13_lv_nmos[vth] + @n.xamp.xmhn.nsg13_lv_nmos[vth]) / 2
let release_level = mean(release_vth)
let drain_sum = v(xamp.drain_p) + v(xamp.drain_n)
let drain_split = abs(v(xamp.drain_p) - v(xamp.drain_n))
let faster_drain = (drain_sum - drain_split) / 2
meas tran t_sae when v(sae)=$&half rise=1
meas tran t_release when faster_drain=$&release_level fall=1
meas tran drain_mean avg faster_drain from=$&t_sae to=$&t_release
meas tran latch_p_release find v(xamp.latch_p) at=$&t_release
meas tran latch_n_release find v(xamp.latch_n) at=$&t_release
let t_int_ps = (t_release - t_sae) * 1e12
let enbw = 1e12 / (2 * t_int_ps)
let enbw_mhz = enbw * 1e-6
let release_mv = release_level * 1e3
let latch_p_release_mv = latch_p_release * 1e3
let latch_n_release_mv = latch_n_release * 1e3
echo "release_mv = $&release_mv"
echo "t_int_ps = $&t_int_ps"
echo "enbw_mhz = $&enbw_mhz"
echo "latch_p_release_mv = $&latch_p_release_mv"
echo "latch_n_release_mv = $&latch_n_release_mv"
echo "drain_mean_v = $&drain_mean"
set enbw = "$&enbw"

* drain hold level
* The drains fall from the supply to the release level at a nearly steady rate, so half
* way between the two is the pair's bias averaged over the integration.
let hold_level = (supply + release_level) / 2
echo "hold_v = $&hold_level"
set hold_level = "$&hold_level"
alter vhold dc = $hold_level
let nor_cm = supply - 0.4
set nor_cm = "$&nor_cm"

* AND-mode level
op
let balance_and_mv = (v(xint.latch_p) - v(xint.latch_n)) * 1e3
let drain_and_v = v(noise_drain_p)
let latch_and_v = v(xint.latch_p)
echo "balance_and_mv = $&balance_and_mv"
echo "drain_and_v = $&drain_and_v"
echo "latch_and_v = $&latch_and_v"
noise v(noise_drain_p, noise_drain_n) vip dec 20 1k $enbw
let noise_and_uv = inoise_total * 1e6
let out_and_uv = onoise_total * 1e6
echo "noise_and_uv = $&noise_and_uv"
echo "out_and_uv = $&out_and_uv"
setplot previous
let density_and_nv = inoise_spectrum[80] * 1e9
let density_and_1k_nv = inoise_spectrum[0] * 1e9
let gain_and = onoise_spectrum[80] / inoise_spectrum[80]
echo "density_and_nv = $&density_and_nv"
echo "density_and_1k_nv = $&density_and_1k_nv"
echo "gain_and = $&gain_and"

* NOR-mode level
alter vip dc = $nor_cm
alter vin dc = $nor_cm
op
let balance_nor_mv = (v(xint.latch_p) - v(xint.latch_n)) * 1e3
echo "balance_nor_mv = $&balance_nor_mv"
noise v(noise_drain_p, noise_drain_n) vip dec 20 1k $enbw
let noise_nor_uv = inoise_total * 1e6
echo "noise_nor_uv = $&noise_nor_uv"
setplot previous
let density_nor_nv = inoise_spectrum[80] * 1e9
echo "density_nor_nv = $&density_nor_nv"
.endc
.end
