* gupi held output: {{cell}} {{pin}} at {{corner}}, side state {{state}}, input transition {{slew}} s
* VOUT holds the output at each of {{levels}} levels from 0 to VDD while the input rises and then
* falls, both edges in one transient. VOUT's branch current enters at its + node, so it is the
* current into the load, out of the cell's output pin. The current is linearized onto a fixed time
* axis: t_I is sample I in seconds from each input edge's delay threshold crossing, i_rise_K_I the
* current at level K after the input's rising edge and i_fall_K_I after its falling edge.
.lib cornerMOSlv.lib {{model_section}}
.include sg13g2_stdcell.spice
.temp {{temperature}}

VDD vdd 0 {{vdd}}
VSS vss 0 0
{{side_sources}}
VIN in 0 PULSE(0 {{vdd}} {{ramp_start}} {{rise_ramp}} {{fall_ramp}} {{width}} {{period}})
XDUT {{connections}} {{cell}}
VOUT out 0 DC 0

.control
set num_threads=1
let levels = {{levels}}
let samples = {{samples}}

* Print the time axis
let sample = 0
while sample < samples
  let time = {{first_time}} + sample * {{step}}
  echo "t_{$&sample} = $&time"
  let sample = sample + 1
end

* Run one transient a level; the falling edge's samples start samples steps after the rising edge's
let level = 0
while level < levels
  let held = level * {{vdd}} / (levels - 1)
  alter vout dc = held
  tran {{step}} {{stop}} {{start}} {{step}}
  linearize vout#branch
  let current = vout#branch
  let sample = 0
  while sample < samples
    let rise = current[sample]
    let fall = current[sample + samples]
    echo "i_rise_{$&level}_{$&sample} = $&rise"
    echo "i_fall_{$&level}_{$&sample} = $&fall"
    let sample = sample + 1
  end
  destroy all
  let level = level + 1
end
.endc
.end
