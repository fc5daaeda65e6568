sweep_bias: operating point of the constant-overdrive bias

.include ../benches/frontend.inc
vstep step 0 0

* VR PROBE
* vg is frozen for the AC run only, so MB's current is fixed by the mirror and vr shows the stage alone
cfreeze xdut.vg 0 1e-18
iprobe_vr 0 xdut.xbias.vr dc 0 ac 1

.control
set num_threads=1
save v(xdut.xbias.vr) v(xdut.nbias)
op
let ib_ua = @m.xdut.xbias.xma.msky130_fd_pr__nfet_01v8[id]*1e6
let mb_ua = @m.xdut.xbias.xmb.msky130_fd_pr__nfet_01v8[id]*1e6
let vr_mv = v(xdut.xbias.vr)*1e3
let nbias_mv = v(xdut.nbias)*1e3
let tail_ua = @m.xdut.xcore.xtail1.msky130_fd_pr__nfet_01v8[id]*1e6
* main tail current over one unit's, IB being half of MA's current; 21 by design
let tail_ratio = tail_ua/(ib_ua/2)
let ptat_ua = @m.xdut.xptat.xwide.msky130_fd_pr__nfet_01v8[id]*1e6
echo "ib_ua = $&ib_ua"
echo "vr_mv = $&vr_mv"
echo "nbias_mv = $&nbias_mv"
echo "tail_ua = $&tail_ua"
echo "tail_ratio = $&tail_ratio"
echo "ptat_ua = $&ptat_ua"
set mb_ua = $&mb_ua
set vr_mv = $&vr_mv

alter cfreeze = 1
ac lin 1 100 100
let rstage = mag(v(xdut.xbias.vr))
let irth_pct = $mb_ua*rstage/$vr_mv/10
echo "irth_pct = $&irth_pct"
.endc
.end
