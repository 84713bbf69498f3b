* calibration search on the far column with its timing path, then reads at the chosen code
* The far column holds 0 in word 15 under one calibration pattern and 1 under the other, and
* its neighbours hold the opposite, so a pattern passes in the macro only where this column
* reads both values. The search takes the first code from 0 up at which word 15 reads back
* as 0 and as 1, adds two codes of guard and stops at 15, as the controller does. Each read of
* word 15 follows a read of word 0, which holds the opposite value. With drift=1 it calibrates at one supply and temperature extreme and reads
* at the other, both ways; with drift=0 it calibrates and reads at the corner. diagonal=1
* takes the other pair of extremes.

.include $ROOT/benches/far_column.sp
.csparam vdd={vdd}
.csparam drift={drift}
.csparam diagonal={diagonal}
.csparam stored_at_load={stored}

.control
set num_threads=1
save clk_i se dout xcol.xsense.latch xcol.xsense.latch_b xcol.xcell15.q

* calibrate at the first entry of a pair, read at the second; at the corner the
* temperature stays as the deck has it
* ngspice will not index a one-entry vector, so at the corner the lists hold the
* corner's supply twice and only the first direction runs
if drift = 0
  let calibrate_supply = vector(2) * 0 + vdd
  let check_supply = vector(2) * 0 + vdd
  let calibrate_temp = vector(2) * 0
  let check_temp = vector(2) * 0
  let directions = 1
else
  compose calibrate_supply values 1.95 1.6
  compose check_supply values 1.6 1.95
  * compose reads "125 -40" as one difference, so the temperatures go in one at a time
  let calibrate_temp = vector(2)
  let check_temp = vector(2)
  if diagonal = 0
    let calibrate_temp[0] = 125
    let calibrate_temp[1] = -40
  else
    let calibrate_temp[0] = -40
    let calibrate_temp[1] = 125
  end
  let check_temp[0] = calibrate_temp[1]
  let check_temp[1] = calibrate_temp[0]
  let directions = 2
end

* Every read is kept by extreme, code and stored value. Both searches run before the
* reads at the chosen codes, which in drift often repeat a read of the other search and
* then take it from here. A read that differs from the one before only in its code is
* set by alter alone, since reset costs as much as a quarter of a read.
let made = vector(64) * 0
let made_fired = vector(64) * 0
let made_held = vector(64) * 0
let made_latch = vector(64) * 0
let made_latch_b = vector(64) * 0
let made_first = vector(64) * 0
let made_last = vector(64) * 0
let made_back = vector(64) * 0
let chosen = vector(2) * 0 + 15

* extreme and stored value that the circuit holds, as 2 * extreme + stored; at the corner
* the netlist as loaded serves reads of its own stored value once the options are set
let loaded = -1
if drift = 0
  let loaded = stored_at_load
  option trtol=1
  option noopiter
end

* phase 0 searches, phase 1 reads at the chosen code
foreach phase 0 1
  let direction = 0
  while direction < directions
    if $phase = 0
      let supply = calibrate_supply[direction]
      let temperature = calibrate_temp[direction]
      let extreme = direction
      let k = 0
      let last = 15
    else
      let supply = check_supply[direction]
      let temperature = check_temp[direction]
      let extreme = (1 - direction) * drift
      let k = chosen[direction]
      let last = chosen[direction]
    end
    let half = supply / 2
    let low = supply / 10

    while k le last
      set code = $&k
      let slot_zero = 32 * extreme + 2 * k

      * The value that the circuit holds is simulated first. In the search a read of 1 goes
      * ahead only above code 0, where the circuit holds 1 because 0 read back at the code
      * below. Should 0 fail here after all, that read is kept and not reported.
      let ahead = 0
      set order = ( 0 1 )
      if loaded = 2 * extreme + 1 & ($phase = 1 | k > 0)
        let ahead = 1
        set order = ( 1 0 )
      end
      foreach stored $order
        let slot = slot_zero + $stored
        let wanted = made[slot] = 0 & ($phase = 1 | $stored = 0 | ahead = 1 | made_back[slot_zero] = 1)
        if wanted = 1
          if loaded ne 2 * extreme + $stored
            alterparam vdd=$&supply
            alterparam stored=$stored
            reset
            * reset restores the netlist's options, so they are set after it
            option trtol=1
            * The first Newton run from the .ic state fails in most reads and costs as
            * much as the gmin stepping after it, which reaches the same point alone.
            option noopiter
            if drift = 1
              option temp=$&temperature
            end
            let loaded = 2 * extreme + $stored
          end
          let v0 = (k - 2 * floor(k / 2)) * supply
          let v1 = (floor(k / 2) - 2 * floor(k / 4)) * supply
          let v2 = (floor(k / 4) - 2 * floor(k / 8)) * supply
          let v3 = floor(k / 8) * supply
          alter vc0 dc = $&v0
          alter vc1 dc = $&v1
          alter vc2 dc = $&v2
          alter vc3 dc = $&v3
          tran 10p 15n 0 200p

          * a failed measure keeps its last value, so each one starts at -1
          let edge = -1
          let fire = -1
          meas tran edge when v(clk_i)=$&half rise=2
          meas tran fire when v(se)=$&low rise=1 from=$&edge
          if edge > 0 & fire > 0
            let first_end = edge - 0.3n
            let last_end = edge + 2.6n
            meas tran latch find v(xcol.xsense.latch) at=$&fire
            meas tran latch_b find v(xcol.xsense.latch_b) at=$&fire
            meas tran dout_first find v(dout) at=$&first_end
            meas tran dout_last find v(dout) at=$&last_end
            let made_fired[slot] = 1
            let made_held[slot] = v(xcol.xcell15.q)[0] gt half
            let made_latch[slot] = latch
            let made_latch_b[slot] = latch_b
            let made_first[slot] = dout_first
            let made_last[slot] = dout_last
            let made_back[slot] = (dout_last gt half) eq $stored
          end
          let made[slot] = 1
          destroy all
        end
      end

      * a search read stops at the first value that fails
      set all_passed = 1
      foreach stored 0 1
        if $phase = 1 | $all_passed = 1
          let slot = slot_zero + $stored
          set passed = 0
          if made_fired[slot] = 1
            let held = made_held[slot]
            let latch = made_latch[slot]
            let latch_b = made_latch_b[slot]
            let dout_first = made_first[slot]
            let dout_last = made_last[slot]
            let read_back = made_back[slot]
            set passed = $&read_back
            echo "search_read $phase $&direction $code $stored $&held $&latch $&latch_b $&dout_first $&dout_last $&supply"
          else
            echo "search_read $phase $&direction $code $stored none"
          end
          if $passed = 0
            set all_passed = 0
          end
        end
      end

      if $phase = 0 & $all_passed = 1
        let chosen[direction] = k + 2
        if chosen[direction] > 15
          let chosen[direction] = 15
        end
        let k = 16
      end
      let k = k + 1
    end
    let direction = direction + 1
  end
end
.endc
