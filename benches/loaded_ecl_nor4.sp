loaded_ecl_nor4: ecl_nor4 driven by cml_buf cells and loaded by four cml_buf inputs on each output, all sixteen input states

* supplies; ecl_nor4 has a bias cell of its own, and the drivers and loads share a second one
Vsupply vcc 0 dc {vdd}
Vvbb vbb 0 dc {vdd - 0.219}
Vvbb_buf vbb_buf 0 dc {vdd - 0.18}
Xbias vcs vbb vcc 0 bias_vcs
Xbias_buf vcs_buf vbb_buf vcc 0 bias_vcs

* Each input of ecl_nor4 is the Y output of a cml_buf, whose A and A_N take ideal L1 levels.
* State s puts bit 3 of s on A, bit 2 on B, bit 1 on C and bit 0 on D.
Vstate state 0 dc 0
Ba_bit a_bit 0 V = floor(V(state) / 8 + 1/64) - 2 * floor(V(state) / 16 + 1/64)
Bb_bit b_bit 0 V = floor(V(state) / 4 + 1/64) - 2 * floor(V(state) / 8 + 1/64)
Bc_bit c_bit 0 V = floor(V(state) / 2 + 1/64) - 2 * floor(V(state) / 4 + 1/64)
Bd_bit d_bit 0 V = floor(V(state) + 1/64) - 2 * floor(V(state) / 2 + 1/64)
Ba_in a_in 0 V = v(vcc) - 0.36 + 0.36 * V(a_bit)
Ba_in_n a_in_n 0 V = v(vcc) - 0.36 * V(a_bit)
Bb_in b_in 0 V = v(vcc) - 0.36 + 0.36 * V(b_bit)
Bb_in_n b_in_n 0 V = v(vcc) - 0.36 * V(b_bit)
Bc_in c_in 0 V = v(vcc) - 0.36 + 0.36 * V(c_bit)
Bc_in_n c_in_n 0 V = v(vcc) - 0.36 * V(c_bit)
Bd_in d_in 0 V = v(vcc) - 0.36 + 0.36 * V(d_bit)
Bd_in_n d_in_n 0 V = v(vcc) - 0.36 * V(d_bit)
Xdrive_a a_in a_in_n a a_n vcs_buf vbb_buf vcc 0 cml_buf
Xdrive_b b_in b_in_n b b_n vcs_buf vbb_buf vcc 0 cml_buf
Xdrive_c c_in c_in_n c c_n vcs_buf vbb_buf vcc 0 cml_buf
Xdrive_d d_in d_in_n d d_n vcs_buf vbb_buf vcc 0 cml_buf

Xdut a b c d y y_n vcs vbb vcc 0 ecl_nor4

* four cml_buf inputs on each output, as the Liberty load index allows
Xload_1 y y_n load_1 load_1_n vcs_buf vbb_buf vcc 0 cml_buf
Xload_2 y y_n load_2 load_2_n vcs_buf vbb_buf vcc 0 cml_buf
Xload_3 y y_n load_3 load_3_n vcs_buf vbb_buf vcc 0 cml_buf
Xload_4 y y_n load_4 load_4_n vcs_buf vbb_buf vcc 0 cml_buf

.control
set num_threads = 1
dc vstate 0 15 1
let swing = abs(v(y) - v(y_n)) * 1000
foreach state 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15
  let swing_mv = swing[$state]
  echo "swing_mv = $&swing_mv"
end
let least_swing_mv = vecmin(swing)
let greatest_swing_mv = vecmax(swing)
echo "least_swing_mv = $&least_swing_mv"
echo "greatest_swing_mv = $&greatest_swing_mv"
.endc
.end
