* budl_sedfrbn_1: D rising against CLK falling at ss 1.08 V 125 C, on the Magic extraction.
*
* A bench independent of budl.sequential: linear input ramps (20-80 % = 0.0186 ns, so 0-100 %
* = 0.031 ns), its own stimulus timing, and a sweep of D's edge against CLK's capturing edge.
* Run from a folder holding the kit's .spiceinit and the extracted netlist:
*
*   mkdir -p build/setup/bench && cd build/setup/bench
*   cp $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/.spiceinit .
*   cp ../../extract/budl_sedfrbn_1/budl_sedfrbn_1.spice .
*   cp ../../../tests/cases/flipflops/sedfrbn_setup_sweep.sp .
*   PDK=ihp-sg13g2 ngspice -b sedfrbn_setup_sweep.sp
*
* It writes sweep.txt: per offset (ns, D's 50 % point before CLK's 50 % point), Q at the end
* of the run (V) and the clock-to-Q delay (ns, CLK 50 % falling to Q 50 % rising; -1 when Q
* never rises).  The side pins are the characteriser's setup case (DE=1, SCE=0, SCD=0,
* RESET_B=1, Q=0 before the edge); set them below to try others.
*
* Stimulus: CLK high from the start, falls at 2 ns (loads D=0, so Q=0), rises at 4 ns (the
* master opens), falls at TCLK = 10 ns (the measured edge); D rises at TCLK - toff.

.options num_threads=1
.lib cornerMOSlv.lib mos_ss
.temp 125
.include budl_sedfrbn_1.spice

.param n=1e-9 vsup=1.08 tr=0.031 tclk=10 toff=3
.param de=1 sce=0 scd=0

vdd vdd 0 {vsup}
vss vss 0 0
vrst reset_b 0 {vsup}
vde de 0 {de*vsup}
vsce sce 0 {sce*vsup}
vscd scd 0 {scd*vsup}
* times in ns (n = 1e-9 s)
vclk clk 0 pwl(0 {vsup} {(2-tr/2)*n} {vsup} {(2+tr/2)*n} 0 {(4-tr/2)*n} 0 {(4+tr/2)*n} {vsup}
+ {(tclk-tr/2)*n} {vsup} {(tclk+tr/2)*n} 0)
vdata d 0 pwl(0 0 {(tclk-toff-tr/2)*n} 0 {(tclk-toff+tr/2)*n} {vsup})
* subckt ports: VSS VDD Q_N D RESET_B Q DE SCD SCE CLK
x1 vss vdd q_n d reset_b q de scd sce clk budl_sedfrbn_1

.control
echo "offset_ns q_end_V clk_to_q_ns" > sweep.txt
* far from the edge (nominal), then down through the push-out and the capture limit
foreach off 3.0 2.0 1.5 1.2 1.0 0.9 0.8 0.75 0.7 0.68 0.66 0.64 0.62 0.60 0.59 0.58 0.575 0.57 0.565 0.56 0.555 0.55 0.545 0.54 0.535 0.53 0.525 0.52 0.515 0.51 0.505 0.50 0.495 0.49 0.485 0.48 0.475 0.47 0.46 0.45 0.44 0.435 0.43 0.425 0.42 0.40
  alterparam toff=$off
  reset
  tran 1p 13n 0 5p
  meas tran qend find v(q) at=12.99n
  let dq = -1
  meas tran tq when v(q)=0.54 rise=1 td=9.9n
  if qend > 0.54
    let dq = tq - 10n
  end
  echo "$off $&qend $&dq" >> sweep.txt
  destroy all
end
quit
.endc
.end
