sizing tables of the 1.8 V MOS devices, tt, 27 C, |Vds| = vdd/2
* models.spice is the kit's tt library call, written beside the run by scripts/sizing_tables.py
.include models.spice
.param vdd=1.8
.temp 27

* every device is 8.6 um wide, one finger; the 0.63 um nfet_01v8 row is the bias unit and the 0.75 um
* row the squarer's unit, both read at their own current density
.param width=8.6
.param area={0.29*width}
.param perimeter={2*(width+0.29)}

* NMOS
vdn dn 0 {vdd/2}
vgn gn 0 0
xnfet_150  dn gn 0 0 sky130_fd_pr__nfet_01v8 w={width} l=0.15 ad={area} as={area} pd={perimeter} ps={perimeter}
xnfet_500  dn gn 0 0 sky130_fd_pr__nfet_01v8 w={width} l=0.5  ad={area} as={area} pd={perimeter} ps={perimeter}
xnfet_630  dn gn 0 0 sky130_fd_pr__nfet_01v8 w={width} l=0.63 ad={area} as={area} pd={perimeter} ps={perimeter}
xnfet_750  dn gn 0 0 sky130_fd_pr__nfet_01v8 w={width} l=0.75 ad={area} as={area} pd={perimeter} ps={perimeter}
xnfet_1000 dn gn 0 0 sky130_fd_pr__nfet_01v8 w={width} l=1.0  ad={area} as={area} pd={perimeter} ps={perimeter}
xnfet_2000 dn gn 0 0 sky130_fd_pr__nfet_01v8 w={width} l=2.0  ad={area} as={area} pd={perimeter} ps={perimeter}
xnfet_4000 dn gn 0 0 sky130_fd_pr__nfet_01v8 w={width} l=4.0  ad={area} as={area} pd={perimeter} ps={perimeter}
xnlvt_150  dn gn 0 0 sky130_fd_pr__nfet_01v8_lvt w={width} l=0.15 ad={area} as={area} pd={perimeter} ps={perimeter}
xnlvt_500  dn gn 0 0 sky130_fd_pr__nfet_01v8_lvt w={width} l=0.5  ad={area} as={area} pd={perimeter} ps={perimeter}
xnlvt_630  dn gn 0 0 sky130_fd_pr__nfet_01v8_lvt w={width} l=0.63 ad={area} as={area} pd={perimeter} ps={perimeter}
xnlvt_1000 dn gn 0 0 sky130_fd_pr__nfet_01v8_lvt w={width} l=1.0  ad={area} as={area} pd={perimeter} ps={perimeter}
xnlvt_2000 dn gn 0 0 sky130_fd_pr__nfet_01v8_lvt w={width} l=2.0  ad={area} as={area} pd={perimeter} ps={perimeter}
xnlvt_4000 dn gn 0 0 sky130_fd_pr__nfet_01v8_lvt w={width} l=4.0  ad={area} as={area} pd={perimeter} ps={perimeter}

* PMOS
vdp dp 0 {-vdd/2}
vgp gp 0 0
xpfet_150  dp gp 0 0 sky130_fd_pr__pfet_01v8 w={width} l=0.15 ad={area} as={area} pd={perimeter} ps={perimeter}
xpfet_500  dp gp 0 0 sky130_fd_pr__pfet_01v8 w={width} l=0.5  ad={area} as={area} pd={perimeter} ps={perimeter}
xpfet_630  dp gp 0 0 sky130_fd_pr__pfet_01v8 w={width} l=0.63 ad={area} as={area} pd={perimeter} ps={perimeter}
xpfet_1000 dp gp 0 0 sky130_fd_pr__pfet_01v8 w={width} l=1.0  ad={area} as={area} pd={perimeter} ps={perimeter}
xpfet_2000 dp gp 0 0 sky130_fd_pr__pfet_01v8 w={width} l=2.0  ad={area} as={area} pd={perimeter} ps={perimeter}
xpfet_4000 dp gp 0 0 sky130_fd_pr__pfet_01v8 w={width} l=4.0  ad={area} as={area} pd={perimeter} ps={perimeter}
* pfet_01v8_lvt is not legal below 0.35 um
xplvt_350  dp gp 0 0 sky130_fd_pr__pfet_01v8_lvt w={width} l=0.35 ad={area} as={area} pd={perimeter} ps={perimeter}
xplvt_500  dp gp 0 0 sky130_fd_pr__pfet_01v8_lvt w={width} l=0.5  ad={area} as={area} pd={perimeter} ps={perimeter}
xplvt_630  dp gp 0 0 sky130_fd_pr__pfet_01v8_lvt w={width} l=0.63 ad={area} as={area} pd={perimeter} ps={perimeter}
xplvt_1000 dp gp 0 0 sky130_fd_pr__pfet_01v8_lvt w={width} l=1.0  ad={area} as={area} pd={perimeter} ps={perimeter}
xplvt_2000 dp gp 0 0 sky130_fd_pr__pfet_01v8_lvt w={width} l=2.0  ad={area} as={area} pd={perimeter} ps={perimeter}
xplvt_4000 dp gp 0 0 sky130_fd_pr__pfet_01v8_lvt w={width} l=4.0  ad={area} as={area} pd={perimeter} ps={perimeter}

.control
set num_threads=1
set wr_singlescale
set wr_vecnames

* NMOS SWEEP
* cgg leaves out the overlap, so the script adds cgso, cgdo and cgbo
foreach instance xnfet_150 xnfet_500 xnfet_630 xnfet_750 xnfet_1000 xnfet_2000 xnfet_4000
  foreach quantity id gm gds vth vdsat cgg cgso cgdo cgbo
    save @m.{$instance}.msky130_fd_pr__nfet_01v8[{$quantity}]
  end
end
foreach instance xnlvt_150 xnlvt_500 xnlvt_630 xnlvt_1000 xnlvt_2000 xnlvt_4000
  foreach quantity id gm gds vth vdsat cgg cgso cgdo cgbo
    save @m.{$instance}.msky130_fd_pr__nfet_01v8_lvt[{$quantity}]
  end
end
dc vgn 0 1.8 5m
wrdata nmos.txt all

* PMOS SWEEP
delete all
foreach instance xpfet_150 xpfet_500 xpfet_630 xpfet_1000 xpfet_2000 xpfet_4000
  foreach quantity id gm gds vth vdsat cgg cgso cgdo cgbo
    save @m.{$instance}.msky130_fd_pr__pfet_01v8[{$quantity}]
  end
end
foreach instance xplvt_350 xplvt_500 xplvt_630 xplvt_1000 xplvt_2000 xplvt_4000
  foreach quantity id gm gds vth vdsat cgg cgso cgdo cgbo
    save @m.{$instance}.msky130_fd_pr__pfet_01v8_lvt[{$quantity}]
  end
end
dc vgp 0 -1.8 -5m
wrdata pmos.txt all
.endc
.end
