core: standing current of the squarer and its replica at zero input

.control
set num_threads=1
.endc

* SUPPLY AND INPUT
* gp, gn and vcm at the input network's common mode, 0.90 vdd
vsupply vdd 0 {vdd}
vcommon vcm 0 {0.9*vdd}

* LOADS
* sum and ref held where the 2.0 kohm loads put them at 2IB, about 0.22 V under vdd
vsum sum 0 {vdd-0.22}
vref ref 0 {vdd-0.22}

* BIAS REFERENCES
* nbias from one tail finger at 1.5 IB behind a cascode on ncas, as the bias block's line driver
* holds it, and ncas from the bias block's cascode diode at IB/10; IB is 55 uA
ibias vdd nbias dc 82.5u
xbias_cascode nbias ncas bias_middle 0 sky130_fd_pr__nfet_01v8 w=12.9 l=0.15 nf=1 ad=3.741 as=3.741 pd=26.38 ps=26.38
xbias_finger bias_middle nbias 0 0 sky130_fd_pr__nfet_01v8 w=24.25 l=1.89 nf=1 ad=7.033 as=7.033 pd=49.08 ps=49.08
icascode vdd ncas dc 5.5u
xcascode_diode ncas ncas 0 0 sky130_fd_pr__nfet_01v8 w=0.5 l=2.4 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58

xdut vcm vcm vcm sum ref nbias ncas vdd 0 lsq_core

.control
op
let two_ib_ua = 2*@ibias[dc]/1.5*1e6
let sum_ua = -i(vsum)*1e6
let ref_ua = -i(vref)*1e6
print two_ib_ua sum_ua ref_ua
* No figure for a dead or runaway core, whose error would read small
if ref_ua gt 0.5*two_ib_ua and ref_ua lt 1.5*two_ib_ua
  let standing_error_pct = 100*abs(sum_ua - ref_ua)/two_ib_ua
  let standing_signed_pct = 100*(sum_ua - ref_ua)/two_ib_ua
  print standing_error_pct standing_signed_pct
else
  echo "core: replica current outside half to 1.5 times 2IB"
end
.endc
.end
