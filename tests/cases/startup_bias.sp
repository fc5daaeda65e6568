* Stand-ins for the startup bench: the sink, vr and the PTAT branch each follow v(vref)/1.2 through
* their own first-order lag. A share "elsewhere" of each is held by a state that the .op charges and
* the supply ramp does not, so that the transient can settle off the .op. The probed devices are
* level-1 NMOS whose gates are set so that they carry the wanted current exactly.
.param sink_current=174u ptat_current=0.94u vr_level=0.086
.param sink_tau=2u vr_tau=2u ptat_tau=2u elsewhere=0

.model standin_nmos nmos level=1 vto=0.5 kp=2e-4
.subckt sky130_fd_pr__nfet_01v8 d g s b w=1 l=1 nf=1 ad=0 as=0 pd=0 ps=0
msky130_fd_pr__nfet_01v8 d g s b standin_nmos w=1u l=1u
.ends

* GATE FOR A CURRENT
* kp/2 (vgs - vto)^2 = v(drive) times the current
.subckt standin_signal drive vss
vdrain drain vss 1.8
bgate gate vss v = 0.5 + sqrt(2*max(v(drive), 0)*{sink_current}/2e-4)
xsink drain gate vss vss sky130_fd_pr__nfet_01v8
.ends

.subckt standin_ptat drive vss
vdrain drain vss 1.8
bgate gate vss v = 0.5 + sqrt(2*max(v(drive), 0)*{ptat_current}/2e-4)
xwide drain gate vss vss sky130_fd_pr__nfet_01v8
.ends

.subckt standin_bias drive vss
bvr vr vss v = {vr_level}*v(drive)
.ends

.subckt leesquare inp inn outp outn vref vdd vss
* LAGS
btarget target vss v = v(vref)/1.2
rsink target sink_lag 1k
csink sink_lag vss {sink_tau/1k}
rvr target vr_lag 1k
cvr vr_lag vss {vr_tau/1k}
rptat target ptat_lag 1k
cptat ptat_lag vss {ptat_tau/1k}
* STATE
* charged by the .op at full supply, near zero through the ramp (1 s)
bcharge charge vss v = v(vdd)/{vdd}
rstate charge state 1meg
cstate state vss 1u
bsink sink_drive vss v = v(sink_lag)*(1 - {elsewhere} + {elsewhere}*v(state))
bvr vr_drive vss v = v(vr_lag)*(1 - {elsewhere} + {elsewhere}*v(state))
bptat ptat_drive vss v = v(ptat_lag)*(1 - {elsewhere} + {elsewhere}*v(state))
xsignal sink_drive vss standin_signal
xbias vr_drive vss standin_bias
xptat ptat_drive vss standin_ptat
rnbias nbias vss 1k
routp outp vss 1k
routn outn vss 1k
.ends
