interface: output common mode and resistance, largest load for a 500 MHz envelope, supply rejection, vref current
.include frontend.inc
.include fullscale.inc

* GATE SPLIT
* Noiseless bench currents into the gate nets hold the gates apart at DC, as in the snr bench.
.param gate_current=0
igatep 0 xdut.gp dc {gate_current}
igaten xdut.gn 0 dc {gate_current}

* SMALL-SIGNAL INJECTIONS
* The summing node's source stands for the core's envelope current; the output sources read the
* output resistance.
isum xdut.sum 0 dc 0 ac 0
ioutp 0 outp dc 0 ac 0
ioutn 0 outn dc 0 ac 0

.control
if $fullscale_value gt 0
  * ZERO INPUT
  alterparam search_scale = 0
  reset
  op
  let rest = v(outp) - v(outn)
  set rest_value = $&rest
  let common_mode_mv = 500*(v(outp) + v(outn))
  let vref_ua = -1e6*i(vreference)
  print common_mode_mv
  print vref_ua

  * OUTPUT RESISTANCE
  * 1 A into each output in turn at 1 MHz, where the 100 fF load is 1.6 Mohm
  alter @vcalibrate[acmag] = 0
  alter @ioutp[acmag] = 1
  ac lin 1 1e6 1e6
  let rout_p_ohm = mag(v(outp))
  print rout_p_ohm
  alter @ioutp[acmag] = 0
  alter @ioutn[acmag] = 1
  ac lin 1 1e6 1e6
  let rout_n_ohm = mag(v(outn))
  print rout_n_ohm
  alter @ioutn[acmag] = 0

  * ENVELOPE PATH AT 100 FF
  * -3 dB frequency of outp - outn against 1 MHz, interpolated in dB over log frequency
  alter @isum[acmag] = 1
  ac dec 100 1e6 1e10
  let relative = db(v(outp) - v(outn)) - db(v(outp)[0] - v(outn)[0])
  let points = length(relative)
  let k = 1
  let above = 0
  while k lt points
    if above eq 0
      if relative[k] lt -3.0103
        let above = k
      end
    end
    let k = k + 1
  end
  if above gt 0
    let share = (relative[above - 1] + 3.0103)/(relative[above - 1] - relative[above])
    let low_log = log10(real(frequency[above - 1]))
    let high_log = log10(real(frequency[above]))
    let envelope_path_mhz = 10^(low_log + share*(high_log - low_log))/1e6
    print envelope_path_mhz
  else
    echo "interface: the envelope path stays within 3 dB up to 10 GHz"
  end

  * LARGEST LOAD FOR 500 MHZ
  * The same load on each output, bisected over 0 to 10 pF; a load passes when the envelope path
  * stays within 3 dB of its 1 MHz value from 1 MHz to 500 MHz.
  alter cloadp = 0
  alter cloadn = 0
  ac lin 100 1e6 500e6
  let worst = vecmin(mag(v(outp) - v(outn)))/mag(v(outp)[0] - v(outn)[0])
  set worst_unloaded = $&worst
  alter cloadp = 10e-12
  alter cloadn = 10e-12
  ac lin 100 1e6 500e6
  let worst = vecmin(mag(v(outp) - v(outn)))/mag(v(outp)[0] - v(outn)[0])
  set worst_loaded = $&worst
  if $worst_unloaded lt 0.70710678
    echo "interface: the envelope path misses 500 MHz with no load"
  else
    if $worst_loaded ge 0.70710678
      echo "interface: the envelope path holds 500 MHz with 10 pF on each output"
    else
      set low_value = 0
      set high_value = 10e-12
      repeat 30
        let middle = ($low_value + $high_value)/2
        set middle_value = $&middle
        alter cloadp = $middle_value
        alter cloadn = $middle_value
        ac lin 100 1e6 500e6
        let worst = vecmin(mag(v(outp) - v(outn)))/mag(v(outp)[0] - v(outn)[0])
        if worst ge 0.70710678
          set low_value = $middle_value
        else
          set high_value = $middle_value
        end
      end
      let load_max_ff = $low_value*1e15
      print load_max_ff
    end
  end
  alter cloadp = 100e-15
  alter cloadn = 100e-15
  alter @isum[acmag] = 0

  * SUPPLY REJECTION AT ZERO INPUT
  * vdd ripple over the ripple of outp - outn
  alter @vsupply[acmag] = 1
  ac lin 1 1e6 1e6
  let psr_1mhz_zero_db = -db(v(outp) - v(outn))
  print psr_1mhz_zero_db
  ac lin 1 1e8 1e8
  let psr_100mhz_zero_db = -db(v(outp) - v(outn))
  print psr_100mhz_zero_db

  * SPLIT FOR HALF OF FULL SCALE
  * The gates are held apart so that the output changes by K (FS/2)^2, the square-law output of a
  * 3.5 GHz tone at half of full scale. The gate nets are resistive to vcm and the change goes as the
  * split squared, so two corrections from a 1 uA trial land within a few hundred ppm.
  let target = $gain_value*($fullscale_value/2)^2
  set target_value = $&target
  set current_value = 1e-6
  set corrections = ( 1 2 )
  foreach correction $corrections
    alterparam gate_current = $current_value
    reset
    op
    let change = v(outp) - v(outn) - $rest_value
    let current = $current_value*sqrt($target_value/change)
    set current_value = $&current
  end
  alterparam gate_current = $current_value
  reset
  op
  let half_change_mv = 1e3*(v(outp) - v(outn) - $rest_value)
  let half_target_mv = 1e3*$target_value
  let half_split_mv = 1e3*(v(xdut.gp) - v(xdut.gn))
  let common_mode_half_mv = 500*(v(outp) + v(outn))
  print half_change_mv
  print half_target_mv
  print half_split_mv
  print common_mode_half_mv

  * SUPPLY REJECTION AT HALF OF FULL SCALE
  alter @vcalibrate[acmag] = 0
  alter @vsupply[acmag] = 1
  ac lin 1 1e6 1e6
  let psr_1mhz_half_db = -db(v(outp) - v(outn))
  print psr_1mhz_half_db
  ac lin 1 1e8 1e8
  let psr_100mhz_half_db = -db(v(outp) - v(outn))
  print psr_100mhz_half_db
else
  echo "interface: no full scale found, so no interface figures"
end
.endc
.end
