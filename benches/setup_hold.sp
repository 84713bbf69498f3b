address setup and hold of a read, far column with its timing path

.include $ROOT/benches/far_column.sp
.csparam vdd={vdd}

* The address source switches word 0 to word 15 for the second read, whose clock source edge is
* at 11 ns. A read passes when dout, which starts opposite to word 15, holds word 15's value
* 2.6 ns after the edge. Each boundary is found by bisection to 5 ps and given at the macro's
* pins, from the clock's rising edge to the address edge, both at half the supply. The code is
* 8, which reads with a wide split at every corner; at code 0 sensed drops the word line first.
.control
set num_threads=1
save clk address dout
let supply = vdd
let half = supply / 2
let ramp = 100p
alter vc3 dc = $&supply
option trtol=1

* setup: the address rises to word 15 at a moment t, the latest passing t
* bisection state lives in shell variables, since destroy all removes vectors made after a run
set pass_at = 9.5e-9
set fail_at = 11.8e-9
set phase = 0
set bounds = 1
repeat 12
  if $phase eq 0
    let moment = $pass_at
  end
  if $phase eq 1
    let moment = $fail_at
  end
  if $phase eq 2
    let moment = ($pass_at + $fail_at) / 2
  end
  let moment_end = moment + ramp
  alter @vaddress[pwl] = [ 0 0 $&moment 0 $&moment_end $&supply ]
  tran 10p 15n 0 200p
  let edge = -1
  let level = -1
  meas tran edge when v(clk)=$&half rise=2
  let sample = edge + 2.6n
  meas tran level find v(dout) at=$&sample
  if $phase eq 0
    if level lt half
      echo "setup_hold: setup does not read word 15 at its passing bound"
      set bounds = 0
    end
    set phase = 1
  else
    if $phase eq 1
      if level gt half
        echo "setup_hold: setup still reads word 15 at its failing bound"
        set bounds = 0
      end
      set phase = 2
    else
      if level gt half
        set pass_at = "$&moment"
      else
        set fail_at = "$&moment"
      end
    end
  end
  destroy all
end
let moment = $pass_at
let moment_end = moment + ramp
alter @vaddress[pwl] = [ 0 0 $&moment 0 $&moment_end $&supply ]
tran 10p 15n 0 200p
meas tran clock_edge when v(clk)=$&half rise=2
meas tran address_edge when v(address)=$&half rise=1
let setup_ns = (clock_edge - address_edge) * 1e9
if $bounds
  print setup_ns
end
destroy all

* hold: the address is word 15 from 8 ns and falls at a moment t, the earliest passing t
* bisection state lives in shell variables, since destroy all removes vectors made after a run
set pass_at = 12.8e-9
set fail_at = 10.5e-9
set phase = 0
set bounds = 1
repeat 12
  if $phase eq 0
    let moment = $pass_at
  end
  if $phase eq 1
    let moment = $fail_at
  end
  if $phase eq 2
    let moment = ($pass_at + $fail_at) / 2
  end
  let moment_end = moment + ramp
  alter @vaddress[pwl] = [ 0 0 8n 0 8.1n $&supply $&moment $&supply $&moment_end 0 ]
  tran 10p 15n 0 200p
  let edge = -1
  let level = -1
  meas tran edge when v(clk)=$&half rise=2
  let sample = edge + 2.6n
  meas tran level find v(dout) at=$&sample
  if $phase eq 0
    if level lt half
      echo "setup_hold: hold does not read word 15 at its passing bound"
      set bounds = 0
    end
    set phase = 1
  else
    if $phase eq 1
      if level gt half
        echo "setup_hold: hold still reads word 15 at its failing bound"
        set bounds = 0
      end
      set phase = 2
    else
      if level gt half
        set pass_at = "$&moment"
      else
        set fail_at = "$&moment"
      end
    end
  end
  destroy all
end
let moment = $pass_at
let moment_end = moment + ramp
alter @vaddress[pwl] = [ 0 0 8n 0 8.1n $&supply $&moment $&supply $&moment_end 0 ]
tran 10p 15n 0 200p
meas tran clock_edge when v(clk)=$&half rise=2
meas tran address_edge when v(address)=$&half fall=1
let hold_ns = (address_edge - clock_edge) * 1e9
if $bounds
  print hold_ns
end
destroy all
.endc
.end
