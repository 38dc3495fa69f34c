* gupi receiver charge: {{cell}} {{pin}} at {{corner}}, side state {{state}}, {{points}} input transitions
* An ideal source ramps the pin from one rail to the other, once a transition and edge, with the
* output left open. The charge into the pin is the integral of the source's current from time 0 to
* the time the ramp crosses each of {{levels}} levels from 0 to VDD, and for the level where the
* ramp ends to {{settle}} s after it, because charge still flows while the receiver's first stage
* switches. VIN's branch current enters at its + node, so the charge into the pin is minus its integral. q_rise_P_K and q_fall_P_K are the
* charges at level K of transition P after a rising and a falling ramp, in coulombs.
.lib cornerMOSlv.lib {{model_section}}
.include sg13g2_stdcell.spice
.temp {{temperature}}

VDD vdd 0 {{vdd}}
VSS vss 0 0
{{side_sources}}
VIN in 0 PULSE(0 {{vdd}} 1 10p 10p 1 2)
XDUT {{connections}} {{cell}}

.control
set num_threads=1
* Close each list with an unused 0, as ngspice cannot index a vector of one value
compose rise_ramps values {{rise_ramps}} 0
compose fall_ramps values {{fall_ramps}} 0
let levels = {{levels}}
let points = {{points}}

* Ramp up, then down, at each transition
let point = 0
while point < points
  let edge = 0
  while edge < 2
    if edge = 0
      let ramp = rise_ramps[point]
      alter @vin[pulse] = [ 0 {{vdd}} {{ramp_start}} $&ramp $&ramp 1 2 ]
    else
      let ramp = fall_ramps[point]
      alter @vin[pulse] = [ {{vdd}} 0 {{ramp_start}} $&ramp $&ramp 1 2 ]
    end
    let step = ramp / {{steps}}
    let stop = {{ramp_start}} + ramp * 1.05
    tran $&step $&stop 0 $&step

    * Integrate up to each level's crossing, but for the level where the ramp ends
    let level = 0
    if edge = 1
      let level = 1
    end
    while level < levels - 1 + edge
      if edge = 0
        let cross = {{ramp_start}} + ramp * level / (levels - 1)
      else
        let cross = {{ramp_start}} + ramp * (1 - level / (levels - 1))
      end
      meas tran charge INTEG i(vin) FROM=0 TO=$&cross
      let into = -charge
      if edge = 0
        echo "q_rise_{$&point}_{$&level} = $&into"
      else
        echo "q_fall_{$&point}_{$&level} = $&into"
      end
      let level = level + 1
    end
    destroy all

    * Integrate the whole charge for the level where the ramp ends, once the receiver has settled
    let settle_step = ramp / 40
    let settle_stop = {{ramp_start}} + ramp + {{settle}}
    tran $&settle_step $&settle_stop 0 $&settle_step
    meas tran charge INTEG i(vin) FROM=0 TO=$&settle_stop
    let into = -charge
    if edge = 0
      let last = levels - 1
      echo "q_rise_{$&point}_{$&last} = $&into"
    else
      echo "q_fall_{$&point}_0 = $&into"
    end
    destroy all
    let edge = edge + 1
  end
  let point = point + 1
end
.endc
.end
