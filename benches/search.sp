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

let direction = 0
while direction < directions
  let chosen = 15

  * phase 0 searches, phase 1 reads at the chosen code
  foreach phase 0 1
    if $phase = 0
      let supply = calibrate_supply[direction]
      let temperature = calibrate_temp[direction]
      let k = 0
      let last = 15
    else
      let supply = check_supply[direction]
      let temperature = check_temp[direction]
      let k = chosen
      let last = chosen
    end
    let half = supply / 2
    let low = supply / 10

    while k le last
      set code = $&k
      set all_passed = 1
      * a search read stops at the first value that fails
      foreach stored 0 1
        if $phase = 1 | $all_passed = 1
          alterparam vdd=$&supply
          alterparam stored=$stored
          reset
          * reset restores the netlist's options, so both are set after it
          option trtol=1
          if drift = 1
            option temp=$&temperature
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
          set passed = 0
          if edge > 0 & fire > 0
            let first_end = edge - 0.3n
            let last_end = edge + 2.6n
            meas tran latch find v(xcol.xsense.latch) at=$&fire
            meas tran latch_b find v(xcol.xsense.latch_b) at=$&fire
            meas tran dout_first find v(dout) at=$&first_end
            meas tran dout_last find v(dout) at=$&last_end
            let held = v(xcol.xcell15.q)[0] gt half
            let read_back = (dout_last gt half) eq $stored
            set passed = $&read_back
            echo "search_read $phase $&direction $code $stored $&held $&latch $&latch_b $&dout_first $&dout_last $&supply"
          else
            echo "search_read $phase $&direction $code $stored none"
          end
          destroy all
          if $passed = 0
            set all_passed = 0
          end
        end
      end

      if $phase = 0 & $all_passed = 1
        let chosen = k + 2
        if chosen > 15
          let chosen = 15
        end
        let k = 16
      end
      let k = k + 1
    end
  end
  let direction = direction + 1
end
.endc
