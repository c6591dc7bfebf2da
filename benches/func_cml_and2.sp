func_cml_and2: the AND, NAND, OR and NOR wirings of cml_and2 through every input combination

* supplies and bias
Vsupply vcc 0 dc {vdd}
Vvbb vbb 0 dc {vdd - 0.18}
Xbias vcs vbb vcc 0 bias_vcs

* logic inputs X and Z step through 00, 10, 01, 11, one state every 250 ps, with 10 ps edges
Vx sx 0 pwl(0 0 250p 0 260p 1 500p 1 510p 0 750p 0 760p 1)
Vz sz 0 pwl(0 0 500p 0 510p 1)
Rx sx 0 1meg
Rz sz 0 1meg

* L1 levels riding on VCC: a 1 at VCC, a 0 at VCC - 0.36 V
Bx x 0 v = v(vcc) - 0.36 + 0.36 * v(sx)
Bx_n x_n 0 v = v(vcc) - 0.36 * v(sx)
Bz z 0 v = v(vcc) - 0.36 + 0.36 * v(sz)
Bz_n z_n 0 v = v(vcc) - 0.36 * v(sz)

* AND and NAND feed A and B, OR and NOR feed A_N and B_N; each taken output drives a cml_buf
Xand x x_n z z_n and_y and_y_n vcs vbb vcc 0 cml_and2
Xnand x x_n z z_n nand_y nand_y_n vcs vbb vcc 0 cml_and2
Xor x_n x z_n z or_y or_y_n vcs vbb vcc 0 cml_and2
Xnor x_n x z_n z nor_y nor_y_n vcs vbb vcc 0 cml_and2
Xload_and and_y and_y_n and_far and_far_n vcs vbb vcc 0 cml_buf
Xload_nand nand_y_n nand_y nand_far nand_far_n vcs vbb vcc 0 cml_buf
Xload_or or_y_n or_y or_far or_far_n vcs vbb vcc 0 cml_buf
Xload_nor nor_y nor_y_n nor_far nor_far_n vcs vbb vcc 0 cml_buf

.control
set num_threads = 1
tran 2p 1000p

* taken output less its complement
let taken_and = v(and_y) - v(and_y_n)
let taken_nand = v(nand_y_n) - v(nand_y)
let taken_or = v(or_y_n) - v(or_y)
let taken_nor = v(nor_y) - v(nor_y_n)

* A state is right when the taken differential has the expected sign and at least the
* 324 mV floor of the swing rows, 20 ps before the inputs move on.
set expected = ( 0 0 0 1  1 1 1 0  0 1 1 1  1 0 0 0 )
let index = 1
foreach wiring and nand or nor
  let wrong = 0
  foreach state 0 1 2 3
    set value = $expected[$&index]
    let at = 230e-12 + 250e-12 * $state
    meas tran settled find taken_{$wiring} at=$&at
    let settled_mv = settled * 1000
    echo "{$wiring}_mv = $&settled_mv"
    let signed = settled * (2 * $value - 1)
    if signed < 0.324
      let wrong = wrong + 1
    end
    let index = index + 1
  end
  echo "wrong_{$wiring} = $&wrong"
end
.endc
.end
