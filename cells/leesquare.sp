.subckt leesquare inp inn outp outn vref vdd vss
xinput inp inn gp gn vcm vdd vss lsq_input
xcore gp gn vcm sum ref nbias ncas vdd vss lsq_core
xsignal sum outn nbias vdd vss lsq_output
xreplica ref outp nbias vdd vss lsq_output load_length=63.5
xbias vref tap da db vg nbias ncas pbias vdd vss lsq_bias
xptat tap vdd vss lsq_ptat
xota db da vg pbias vdd vss lsq_ota
.ends
