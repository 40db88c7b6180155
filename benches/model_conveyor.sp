HURDL model, one conveyor at DC, in each of its three places at AC, and its noise

* SUPPLIES
Vdd vdd 0 {vdd}
Vag vagnd 0 {vagnd}
Ven en 0 {vdd}

* DC TRANSFER
* Loaded as conveyor 2, with Y swept by a few mV around analog ground
Xbias_dc vdd 0 en vbn_dc vbp_dc bias
Vy_dc y_dc vagnd 0
Xdc vdd 0 vagnd en y_dc x_dc z_dc vbn_dc vbp_dc iccii
Vx_dc x_dc xl_dc 0
Rl_dc xl_dc vagnd {r1 * 1meg / (r1 + 1meg)}
Vz_dc z_dc vagnd 0

* X RESISTANCE
Xbias_rx vdd 0 en vbn_rx vbp_rx bias
Xrx vdd 0 vagnd en vagnd x_rx z_rx vbn_rx vbp_rx iccii
Ix_rx vagnd x_rx 0
Vz_rx z_rx vagnd 0

* Z ADMITTANCE
Xbias_z vdd 0 en vbn_z vbp_z bias
Xz vdd 0 vagnd en vagnd x_z z_z vbn_z vbp_z iccii
Rl_z x_z vagnd {r1 * 1meg / (r1 + 1meg)}
Vz_z z_z vagnd dc 0 ac 1

* CONVEYOR 1 IN PLACE
* Each conveyor sits at its operating point in the biquad with 1 uA in, as in the
* biquad_ac bench, and drives its own load: its string, the drawn wiring and the next
* conveyor's Y. The loads make no noise, since the model adds the strings' own.
Xbias_1 vdd 0 en vbn_1 vbp_1 bias
Vy_1 y_1 vagnd dc {y1_level} ac 1
X1 vdd 0 vagnd en y_1 x_1 z_1 vbn_1 vbp_1 iccii
Vx_1 x_1 xl_1 0
Ix_1 vagnd xl_1 dc 0 ac 0
Rl_1 xl_1 vagnd {r2} noisy=0
Cl_1 xl_1 vagnd {wiring_x1}
Vz_1 z_1 vagnd 0
Hz_1 zsense_1 0 Vz_1 1

* CONVEYOR 2 IN PLACE
Xbias_2 vdd 0 en vbn_2 vbp_2 bias
Vy_2 y_2 vagnd dc {y2_level} ac 1
X2 vdd 0 vagnd en y_2 x_2 z_2 vbn_2 vbp_2 iccii
Vx_2 x_2 xl_2 0
Ix_2 vagnd xl_2 dc 0 ac 0
Iin_2 vagnd xl_2 1u
Rl_2 xl_2 vagnd {r1} noisy=0
Rs_2 xl_2 vagnd 1meg noisy=0
Cs_2 xl_2 vagnd {2p + wiring_iin}
Vz_2 z_2 vagnd 0
Hz_2 zsense_2 0 Vz_2 1

* CONVEYOR 3 IN PLACE
* Its X drives conveyor 2's Y, here a copy of conveyor 2 with the same load, and its
* Z sinks from the slicer against the 1 uA threshold.
Vbench vbench 0 {vdd}
Xbias_3 vdd 0 en vbn_3 vbp_3 bias
Vy_3 y_3 vagnd dc {y3_level} ac 1
X3 vdd 0 vagnd en y_3 x_3 z_3 vbn_3 vbp_3 iccii
Vx_3 x_3 xl_3 0
Ix_3 vagnd xl_3 dc 0 ac 0
Rl_3 xl_3 vagnd {r4} noisy=0
Cl_3 xl_3 vagnd {wiring_x3}
Vz_3 z_3 slicer_in 0
Hz_3 zsense_3 0 Vz_3 1
Ithr vbench ithr 1u
Vhold hold 0 0
Xslicer vdd 0 en hold slicer_in ithr data vbn_3 vbp_3 slicer
Xtrim vdd 0 en ithr slicer_in trim6 trim5 trim4 trim3 trim2 trim1 trim0 vbn_3 vbp_3 trim_dac
* TRIM CODE 64, NO TRIM
Vtrim_high trim_high 0 {vdd}
Xtrim6_driver trim_high 0 0 vbench vbench trim6 sky130_fd_sc_hd__buf_2
Xtrim5_driver 0 0 0 vbench vbench trim5 sky130_fd_sc_hd__buf_2
Xtrim4_driver 0 0 0 vbench vbench trim4 sky130_fd_sc_hd__buf_2
Xtrim3_driver 0 0 0 vbench vbench trim3 sky130_fd_sc_hd__buf_2
Xtrim2_driver 0 0 0 vbench vbench trim2 sky130_fd_sc_hd__buf_2
Xtrim1_driver 0 0 0 vbench vbench trim1 sky130_fd_sc_hd__buf_2
Xtrim0_driver 0 0 0 vbench vbench trim0 sky130_fd_sc_hd__buf_2
Cdata data 0 20f
Xbias_next vdd 0 en vbn_next vbp_next bias
Xnext vdd 0 vagnd en xl_3 x_next z_next vbn_next vbp_next iccii
Iin_next vagnd x_next 1u
Rl_next x_next vagnd {r1} noisy=0
Rs_next x_next vagnd 1meg noisy=0
Cs_next x_next vagnd {2p + wiring_iin}
Vz_next z_next vagnd 0

.control
set num_threads=1
set wr_singlescale
set wr_vecnames

* DC TRANSFER AND X RESISTANCE
dc Vy_dc -0.01 0.01 0.01
let vy = v(y_dc) - v(vagnd)
let vx = v(x_dc) - v(vagnd)
let ix = -i(Vx_dc)
let iz = -i(Vz_dc)
wrdata conveyor_dc.txt vy vx ix iz
dc Ix_rx -1u 1u 1u
let vx = v(x_rx) - v(vagnd)
wrdata conveyor_rx.txt vx

* ADMITTANCES AND TRANSFERS
* Currents are counted into the conveyor, so each probe reads them negative.
* 100 Hz for the DC transfers, 250 kHz for the lag and the capacitances
ac lin 3 100 250k
let z_re = real(-i(Vz_z))
let z_im = imag(-i(Vz_z))
let x1_re = real(v(x_1) - v(vagnd))
let x1_im = imag(v(x_1) - v(vagnd))
let ix1_re = real(-i(Vx_1))
let ix1_im = imag(-i(Vx_1))
let iz1_re = real(-i(Vz_1))
let iz1_im = imag(-i(Vz_1))
let iy1_re = real(-i(Vy_1))
let iy1_im = imag(-i(Vy_1))
let x2_re = real(v(x_2) - v(vagnd))
let x2_im = imag(v(x_2) - v(vagnd))
let ix2_re = real(-i(Vx_2))
let ix2_im = imag(-i(Vx_2))
let iz2_re = real(-i(Vz_2))
let iz2_im = imag(-i(Vz_2))
let iy2_re = real(-i(Vy_2))
let iy2_im = imag(-i(Vy_2))
let x3_re = real(v(x_3) - v(vagnd))
let x3_im = imag(v(x_3) - v(vagnd))
let ix3_re = real(-i(Vx_3))
let ix3_im = imag(-i(Vx_3))
let iz3_re = real(-i(Vz_3))
let iz3_im = imag(-i(Vz_3))
let iy3_re = real(-i(Vy_3))
let iy3_im = imag(-i(Vy_3))
wrdata conveyor_ac.txt z_re z_im x1_re x1_im ix1_re ix1_im iz1_re iz1_im iy1_re iy1_im x2_re x2_im ix2_re ix2_im iz2_re iz2_im iy2_re iy2_im x3_re x3_im ix3_re ix3_im iz3_re iz3_im iy3_re iy3_im

* X OUTPUT IMPEDANCE
* Y held and a current pushed into each X
alter Vy_1 acmag=0
alter Vy_2 acmag=0
alter Vy_3 acmag=0
alter Vz_z acmag=0
alter Ix_1 acmag=1
alter Ix_2 acmag=1
alter Ix_3 acmag=1
ac lin 3 100 250k
let x1_re = real(v(x_1) - v(vagnd))
let x1_im = imag(v(x_1) - v(vagnd))
let iz1_re = real(-i(Vz_1))
let iz1_im = imag(-i(Vz_1))
let x2_re = real(v(x_2) - v(vagnd))
let x2_im = imag(v(x_2) - v(vagnd))
let iz2_re = real(-i(Vz_2))
let iz2_im = imag(-i(Vz_2))
let x3_re = real(v(x_3) - v(vagnd))
let x3_im = imag(v(x_3) - v(vagnd))
let iz3_re = real(-i(Vz_3))
let iz3_im = imag(-i(Vz_3))
wrdata conveyor_zx.txt x1_re x1_im iz1_re iz1_im x2_re x2_im iz2_re iz2_im x3_re x3_im iz3_re iz3_im

* NOISE
* X voltage noise with Y held, then Z current noise through a 1 V/A sense
noise v(x_1) Vy_1 dec 20 1 500k
setplot previous
wrdata noise_x1.txt onoise_spectrum
noise v(zsense_1) Vy_1 dec 20 1 500k
setplot previous
wrdata noise_z1.txt onoise_spectrum
noise v(x_2) Vy_2 dec 20 1 500k
setplot previous
wrdata noise_x2.txt onoise_spectrum
noise v(zsense_2) Vy_2 dec 20 1 500k
setplot previous
wrdata noise_z2.txt onoise_spectrum
noise v(x_3) Vy_3 dec 20 1 500k
setplot previous
wrdata noise_x3.txt onoise_spectrum
noise v(zsense_3) Vy_3 dec 20 1 500k
setplot previous
wrdata noise_z3.txt onoise_spectrum
.endc
.end
