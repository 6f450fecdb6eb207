hh_tripler third harmonic under 2 dBm drive
* 2 dBm available from an ideal 50 ohm port at fin; RFOUT sees an ideal tank at 3 fin and 50 ohm
.param ltank = 150p
.csparam fin_hz = {fin}
Xdut VCC 0 RFIN RFOUT hh_tripler
Vcc VCC 0 {vdd}
Vport port 0 DC 0 SIN(0 0.796 {fin})
Rport port RFIN 50
Ltank VCC RFOUT {ltank}
Ctank VCC RFOUT {1 / ((6 * 3.14159265358979 * fin) ^ 2 * ltank)}
Rload VCC RFOUT 50
* Newton's default reltol leaves a current error at each step on the base node behind R4,
* which builds up into a false DC shift, so a finer step with default options is worse.
* The record of make convergence holds these options against a quarter of the step.
.options reltol=1e-5 abstol=1e-12 vntol=1e-6 trtol=7
.save v(xdut.b3)
.control
set num_threads = 1
* Two windows of 20 periods at 64 points, the second one settling time constant after the
* first. The run starts at the predicted driven point, whose base voltage is up to 13 mV off
* at the hot slow corners, and that error decays with about 6 ns, as the self-heating does
* (rth cth is 5.2 ns), so the first window waits 8 ns. The tool moves both windows later by
* skipped_windows spacings when it runs an unsettled deck once more.
let points = 64
let period = 1 / fin_hz
let step = period / points
let lead = 8n
let tau = 7n
let periods = 20
let spacing = periods + ceil(tau / period)
let first = ceil(lead / period) + skipped_windows * spacing
let second = first + spacing
let tstop = (second + periods) * period
let tstart = first * period
tran $&step $&tstop $&tstart $&step
linearize
set source = $curplot
let npts = periods * points
* the core current, summed over the units whose transport currents the tool lists
let core = 0 * {$source}.time
foreach unit $core_units
  let core = core + {$source}.$unit
end
let k2 = length(core) - npts - 1
* the largest Vce of every HBT over the later window, on the nodes that the tool lists. This
* runs in the source plot without its prefix, because the lists give ground as the number 0.
let vce = $hbt_collectors[1] - $hbt_emitters[1]
let vce_peak_v = vecmax(vce[k2, k2 + npts])
let index = 1
foreach collector $hbt_collectors
  let vce = $collector - $hbt_emitters[$&index]
  let peak = vecmax(vce[k2, k2 + npts])
  let vce_peak_v = (vce_peak_v + peak + abs(vce_peak_v - peak)) / 2
  let index = index + 1
end
let base_dc_v = mean({$source}.v(xdut.b3)[k2, k2 + npts - 1])
let core_dc_ma = 1000 * mean(core[k2, k2 + npts - 1])
print vce_peak_v base_dc_v core_dc_ma
echo fin = $&fin_hz > harmonic.txt
echo tau_settle = $&tau >> harmonic.txt
echo skipped_windows = $&skipped_windows >> harmonic.txt
print vce_peak_v base_dc_v core_dc_ma >> harmonic.txt
setplot new
let t1 = {$source}.time[0, {$source}.npts - 1]
let w1 = {$source}.core[0, {$source}.npts - 1]
setscale t1
wrdata window1.txt w1
setplot new
let t2 = {$source}.time[{$source}.k2 + 1, {$source}.k2 + {$source}.npts]
let w2 = {$source}.core[{$source}.k2 + 1, {$source}.k2 + {$source}.npts]
setscale t2
wrdata window2.txt w2
.endc
.end
