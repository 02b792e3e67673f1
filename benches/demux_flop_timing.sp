* demux_flop_timing: setup and hold of the demux's dfxtp_1 with the slews of ck2 and wclk at its D
.include build/corners/stdcells.spice

* 20-80 % slews of shift_ck, and of ck2 and wclk at the demux: the slow ss edges for setup,
* the fast ff edges for hold, the worse case of each
.param clock_slew=58p
.param t_test=3n offset=1n new=1 hold_test=0
.param d_rise={hold_test ? 242p : 312p}
.param d_fall={hold_test ? 97p : 178p}
.param clock_ramp={clock_slew/0.6}
.param ramp_new={new ? d_rise/0.6 : d_fall/0.6}
.param ramp_old={new ? d_fall/0.6 : d_rise/0.6}
.param t_arrive={hold_test ? 1.5n : t_test - offset}
.param t_leave={hold_test ? t_test + offset : 9n}

vsupply vdd 0 {vdd}

* the edge at 1 ns stores the old value, the one at t_test is tested
vck ck_src 0 pwl(0 0 {1n - clock_ramp/2} 0 {1n + clock_ramp/2} {vdd} 2n {vdd} {2n + clock_ramp} 0
+ {t_test - clock_ramp/2} 0 {t_test + clock_ramp/2} {vdd})
rck ck_src ck 100

* D takes the new value offset before the tested edge (setup), or leaves it offset after (hold)
vd d_src 0 pwl(0 {(1 - new)*vdd} {t_arrive - ramp_new/2} {(1 - new)*vdd} {t_arrive + ramp_new/2} {new*vdd}
+ {t_leave - ramp_old/2} {new*vdd} {t_leave + ramp_old/2} {(1 - new)*vdd})
rd d_src d 1k

xflop ck d 0 0 vdd vdd q sky130_fd_sc_hd__dfxtp_1
cload q 0 5f

.tran 2p 4.5n

.control
set num_threads=1
let t_test = 3n

* every run is read and destroyed, and the search itself lives in the const plot
* a pass stores the new value with clk-to-q at most 10 % above its value at a wide margin
foreach test 0 1
  foreach value 1 0
    alterparam hold_test = $test
    alterparam new = $value
    let bound = -300p
    let pass = 1n
    let nominal = 0
    let tries = 0
    while tries < 12
      if tries = 0
        let offset = pass
      else
        let offset = (bound + pass)/2
      end
      alterparam offset = $&offset
      reset
      run
      let half = v(vdd)[0]/2
      let wave = v(q)
      let times = time
      let delay = 1
      let k = 1
      while k < length(times)
        if times[k] > t_test and (wave[k] - half)*(wave[k-1] - half) < 0
          let delay = times[k-1] + (half - wave[k-1])*(times[k] - times[k-1])/(wave[k] - wave[k-1]) - t_test
        end
        let k = k + 1
      end
      let stored = abs(wave[length(wave) - 1] - $value*2*half) lt half
      set delay_found = $&delay
      set stored_found = $&stored
      destroy
      setplot const
      let delay = $delay_found
      let stored = $stored_found
      if tries = 0
        let nominal = delay
      else
        if stored and delay < 1.1*nominal
          let pass = offset
        else
          let bound = offset
        end
      end
      let tries = tries + 1
    end
    let result_ps = pass*1e12
    let nominal_ps = nominal*1e12
    if nominal = 1
      echo "no clock-to-q edge at the wide margin, figures withheld"
      quit
    end
    if $test = 0
      if $value = 1
        echo "dfxtp_setup_rise_ps = $&result_ps"
        echo "clk_to_q_rise_ps = $&nominal_ps"
      else
        echo "dfxtp_setup_fall_ps = $&result_ps"
        echo "clk_to_q_fall_ps = $&nominal_ps"
      end
    else
      if $value = 1
        echo "dfxtp_hold_rise_ps = $&result_ps"
      else
        echo "dfxtp_hold_fall_ps = $&result_ps"
      end
    end
  end
end
.endc
.end
