loop gain and open-loop gain of the output op-amp

.include spice/dac_core.spice

.include benches/loop_core.spice

* SOURCES
vsupply supply 0 {vdd}
rsupply supply vdd 2

* CODE 0
xz vdd 0 out_z sum_z 0 0 0 vdd 0 loop_core

* FULL SCALE
xf vdd 0 out_f sum_f vdd vdd 0 vdd 0 loop_core

* SAMPLING AT THE REFERENCE CODE
* All LSB legs and the extra unit, half step off, sampler and az closed.
xs vdd 0 out_s sum_s 0 vdd vdd 0 vdd loop_core

.control
save v(out_z) v(out_f) v(out_s) v(sum_z) v(sum_f) v(sum_s) v(xz.inn) v(xf.inn) v(xs.inn) v(vdd) v(xz.xcore.xpath.xamp.tail)
+ i(v.xz.vprobe) i(v.xf.vprobe) i(v.xs.vprobe) @m.xz.xcore.xpath.xamp.xmtail.msky130_fd_pr__pfet_01v8_lvt[vdsat]

* Full scale moves the inverting input by about 0.2 mV, hence the tolerances.
option reltol=1e-6 vntol=1e-9 abstol=1e-14
op
let vds_tail = v(vdd) - v(xz.xcore.xpath.xamp.tail)
let vdsat_tail = abs(@m.xz.xcore.xpath.xamp.xmtail.msky130_fd_pr__pfet_01v8_lvt[vdsat])
let headroom = vds_tail - vdsat_tail
echo "tail_headroom_v = $&headroom"
echo "vout at code 0, full scale, sampling: $&v(out_z) $&v(out_f) $&v(out_s)"

* DC gain of the transfer from code 0 to full scale, and the least Vds - Vdsat
* in the signal path of each state. Under mismatch the copies are separate
* draws, so the op-amp bench steps one copy instead.
let dc_gain = (v(out_f) - v(out_z))/(v(xz.inn) - v(xf.inn))
if dc_gain > 0
  let dc_gain_db = db(dc_gain)
  echo "dc_gain_db = $&dc_gain_db"
else
  echo "DC gain not taken: the copies' input offsets differ by more than the full-scale error"
end
foreach state z f s
  let least = 10
  foreach device tail in_n in_p cp_a cp_b load_a load_b out
    let margin = abs(@m.x{$state}.xcore.xpath.xamp.xm{$device}.msky130_fd_pr__pfet_01v8_lvt[vds]) - abs(@m.x{$state}.xcore.xpath.xamp.xm{$device}.msky130_fd_pr__pfet_01v8_lvt[vdsat])
    if margin < least
      let least = margin
      set tightest = $device
    end
  end
  foreach device sink_a sink_b cn_a cn_b pull
    let margin = abs(@m.x{$state}.xcore.xpath.xamp.xm{$device}.msky130_fd_pr__nfet_01v8[vds]) - abs(@m.x{$state}.xcore.xpath.xamp.xm{$device}.msky130_fd_pr__nfet_01v8[vdsat])
    if margin < least
      let least = margin
      set tightest = $device
    end
  end
  echo "state $state: least Vds - Vdsat in M$tightest"
  echo "headroom_v = $&least"
end

* voltage injection, then current injection
alter @v.xz.vprobe[acmag]=1
alter @v.xf.vprobe[acmag]=1
alter @v.xs.vprobe[acmag]=1
ac dec 40 1 1e9
alter @v.xz.vprobe[acmag]=0
alter @v.xf.vprobe[acmag]=0
alter @v.xs.vprobe[acmag]=0
alter @i.xz.iprobe[acmag]=1
alter @i.xf.iprobe[acmag]=1
alter @i.xs.iprobe[acmag]=1
ac dec 40 1 1e9
* phase margin at the first and the last crossing of 0 dB, worse of the two
foreach state z f s
  let tv = -ac1.v(sum_{$state})/ac1.v(x{$state}.inn)
  let ti = i(v.x{$state}.vprobe)/(1 - i(v.x{$state}.vprobe))
  let loop_gain = (tv*ti - 1)/(tv + ti + 2)
  let loop_db = db(loop_gain)
  let loop_phase = 180/pi*cph(loop_gain)
  let logf = log10(real(frequency))
  let points = length(loop_db)
  let index = vector(points)
  let above = loop_db gt 0
  let k_first = vecmin(index + 1e9*above)
  let k_last = vecmax(index*above) + 1
  if loop_db[0] > 0 and k_first < points and k_last < points
    let share = loop_db[k_first-1]/(loop_db[k_first-1] - loop_db[k_first])
    let phase_first = loop_phase[k_first-1] + share*(loop_phase[k_first] - loop_phase[k_first-1])
    let ugf_first = 10^(logf[k_first-1] + share*(logf[k_first] - logf[k_first-1]))
    let share = loop_db[k_last-1]/(loop_db[k_last-1] - loop_db[k_last])
    let phase_last = loop_phase[k_last-1] + share*(loop_phase[k_last] - loop_phase[k_last-1])
    let ugf_last = 10^(logf[k_last-1] + share*(logf[k_last] - logf[k_last-1]))
    let pm = 180 + phase_first
    if 180 + phase_last < pm
      let pm = 180 + phase_last
    end
    echo "pm_deg = $&pm"
    echo "loop crossover from $&ugf_first to $&ugf_last Hz"
  else
    echo "pm_deg = failed"
  end
end

* open-loop gain at 10 Hz and gain-bandwidth product at 100 kHz, points 40 and 200
foreach state z f
  let open_loop_db = db(-ac1.v(out_{$state})/ac1.v(x{$state}.inn))
  let gain = open_loop_db[40]
  let gbw = 0.1*10^(open_loop_db[200]/20)
  echo "gain_db = $&gain"
  echo "gbw_mhz = $&gbw"
end

.endc
.end
