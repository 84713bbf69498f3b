dout latch: catch and hold both values from the sense nodes

vsupply vdd 0 {vdd}

* sense amplifier stand-in: kit buffers with 100 ps input edges
* cycles of 10 ns: read 1, idle, read 0, read 0, read 1, idle
vset set_in 0 pwl(0 {vdd} 1n {vdd} 1.1n 0 5.5n 0 5.6n {vdd}
+ 41n {vdd} 41.1n 0 45.5n 0 45.6n {vdd})
vreset reset_in 0 pwl(0 {vdd} 21n {vdd} 21.1n 0 25.5n 0 25.6n {vdd}
+ 31n {vdd} 31.1n 0 35.5n 0 35.6n {vdd})
xsetdrive set_in 0 0 vdd vdd qb sky130_fd_sc_hd__buf_1
xresetdrive reset_in 0 0 vdd vdd q sky130_fd_sc_hd__buf_1
* sense node loads are estimates of the 2/0.5 latch pairs and their wire
cq q 0 10f
cqb qb 0 10f

xdut q qb dout vdd 0 dout_latch

* next stage: 5 fF of wire (estimate) and a kit buffer
cdout dout 0 5f
xnext dout 0 0 vdd vdd next sky130_fd_sc_hd__buf_2
cnext next 0 5f

* start from a stored 0 so that the first read makes a rising edge
.ic v(xdut.one)=0 v(xdut.zero)={vdd}

.control
set num_threads=1
save v(q) v(qb) v(dout) v(vdd)
tran 5p 60n 0 5p
* measures and checks run on an even 5 ps grid
linearize v(dout) v(q) v(qb) v(vdd)

let rail = v(vdd)[0]
let half = rail / 2

* delays, each preset so that a failed measure shows
let rise_first = -1
let fall_first = -1
let rise_second = -1
meas tran rise_first trig v(qb) val=$&half fall=1 targ v(dout) val=$&half rise=1
meas tran fall_first trig v(q) val=$&half fall=1 targ v(dout) val=$&half fall=1
meas tran rise_second trig v(qb) val=$&half fall=2 targ v(dout) val=$&half rise=2

* value checks at the end of each phase
let times = vector(11)
let wanted = vector(11)
let times[0] = 0.9n
let wanted[0] = 0
let times[1] = 4.5n
let wanted[1] = 1
let times[2] = 9.5n
let wanted[2] = 1
let times[3] = 19.5n
let wanted[3] = 1
let times[4] = 24.5n
let wanted[4] = 0
let times[5] = 29.5n
let wanted[5] = 0
let times[6] = 34.5n
let wanted[6] = 0
let times[7] = 39.5n
let wanted[7] = 0
let times[8] = 44.5n
let wanted[8] = 1
let times[9] = 49.5n
let wanted[9] = 1
let times[10] = 59.5n
let wanted[10] = 1

let errors = 0
let k = 0
while k < length(times)
  let index = floor(times[k] / 5p + 0.5)
  let level = v(dout)[index] / rail
  if wanted[k] = 1
    if level < 0.9
      let errors = errors + 1
    end
  else
    if level > 0.1
      let errors = errors + 1
    end
  end
  let k = k + 1
end

* the repeated read of 0 must leave dout flat
let first = floor(30n / 5p + 0.5)
let last = floor(40n / 5p + 0.5)
let repeat = v(dout)[first,last]
if maximum(repeat) > 0.1 * rail
  let errors = errors + 1
end

let delays = vector(3)
let delays[0] = rise_first
let delays[1] = fall_first
let delays[2] = rise_second
if minimum(delays) < 0
  let errors = errors + 1
else
  let latch_delay_ns = maximum(delays) * 1e9
  echo "latch_delay_ns = $&latch_delay_ns"
end
echo "latch_errors = $&errors"
.endc
.end
