core: standing current of the squarer and its replica at zero input

.control
set num_threads=1
.endc

* SUPPLY AND INPUT
* gp, gn and vcm at the input network's common mode, 0.90 vdd
vsupply vdd 0 {vdd}
vcommon vcm 0 {0.9*vdd}

* LOADS
* The output stages' res_high_po loads, so that sum and ref follow the resistor corner as in the
* whole circuit. The replica's units carry IB against the main units' 21/11 IB, into a load 21/11
* times RL, so its current counts 21/11 times.
xload_sum vdd sum_load 0 sky130_fd_pr__res_high_po w=8.3 l=32.64
xload_ref vdd ref_load 0 sky130_fd_pr__res_high_po w=8.3 l=63.5
vsum sum_load sum 0
vref ref_load ref 0

* BIAS REFERENCES
* nbias from one tail finger at 1.5 IB behind a cascode on ncas, as the bias block's line driver
* holds it, and ncas from the bias block's cascode diode at IB/10; IB is 55 uA
ibias vdd nbias dc 82.5u
xbias_cascode nbias ncas bias_middle 0 sky130_fd_pr__nfet_01v8 w=12.9 l=0.15 nf=1 ad=3.741 as=3.741 pd=26.38 ps=26.38
xbias_finger bias_middle nbias 0 0 sky130_fd_pr__nfet_01v8 w=24.25 l=1.89 nf=1 ad=7.033 as=7.033 pd=49.08 ps=49.08
icascode vdd ncas dc 5.5u
xcascode_diode ncas ncas 0 0 sky130_fd_pr__nfet_01v8 w=0.5 l=2.4 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58

xdut vcm vcm vcm sum ref nbias ncas vdd 0 lsq_core

* SOURCE-NODE PROBES
iprobe_main 0 xdut.source1 dc 0 ac 0
iprobe_replica 0 xdut.source3 dc 0 ac 0

.control
op
let replica_ratio = 21/11
let two_ib_ua = 2*@ibias[dc]/1.5*1e6
let two_unit_ua = two_ib_ua*replica_ratio
let sum_ua = i(vsum)*1e6
let ref_ua = i(vref)*1e6
print two_ib_ua two_unit_ua sum_ua ref_ua
* No figure for a dead or runaway core, whose error would read small
if ref_ua gt 0.5*two_ib_ua and ref_ua lt 1.5*two_ib_ua
  let standing_error_pct = 100*abs(sum_ua - replica_ratio*ref_ua)/two_unit_ua
  let standing_signed_pct = 100*(sum_ua - replica_ratio*ref_ua)/two_unit_ua
  print standing_error_pct standing_signed_pct
else
  echo "core: replica current outside half to 1.5 times 2IB"
end

* SOURCE-NODE CAPACITANCE
* imag(1/Z) over omega at 1 GHz, where the node's capacitance dominates its gm; per current, each
* node against its own tail (21 IB main, 3 IB replica), for the wake from sleep
alter @iprobe_main[acmag] = 1
ac lin 1 1e9 1e9
let main_source_ff = 1e15*imag(1/v(xdut.source1))/(2*pi*1e9)
set main_value = $&main_source_ff
alter @iprobe_main[acmag] = 0
alter @iprobe_replica[acmag] = 1
ac lin 1 1e9 1e9
let replica_source_ff = 1e15*imag(1/v(xdut.source3))/(2*pi*1e9)
let main_source_ff = $main_value
let replica_over_main = (replica_source_ff/3)/(main_source_ff/21)
print main_source_ff replica_source_ff replica_over_main
.endc
.end
