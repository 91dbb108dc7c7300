ul_dfrsbq_1 against the kit's dfbbp_1, dfrtp_1 and dfstp_1: CLK to Q, Q slews, setup, hold and energies
* fields filled by src/ulvane/flopcompare.py: MODELS, TEMP (C), VDD (V), SLEW (ns, 20 to 80 %), LOAD (pF on Q
* and on Q_N), the four netlists, STEP (s), the search's bracket (ns) and step counts, MARGIN (on CLK to Q)
.include @MODELS@
.include @NETLIST_DFRSBQ@
.include @NETLIST_DFBBP@
.include @NETLIST_DFRTP@
.include @NETLIST_DFSTP@
.temp @TEMP@
.option gmin=1e-15 noinit
.param vdd=@VDD@
.param load=@LOAD@p
* a ramp's full 0 to 100 % time is its 20 to 80 % slew over 0.6
.param ramp={@SLEW@n/0.6}

* four tests, each a CLK edge that stores the starting Q and, 3.5 ns later, the tested edge (ns):
*   setup_rise  edges 0.3 and 3.8, D rises o before 3.8
*   hold_rise   edges 7.8 and 11.3, D falls at 8.4 and rises o after 11.3
*   setup_fall  edges 15.3 and 18.8, D falls o before 18.8
*   hold_fall   edges 22.8 and 26.3, D rises at 23.4 and falls o after 26.3
* CLK is high for 1 ns after a storing edge and 2 ns after a tested one. ul_dfrsbq_1's setup grows when CLK has
* been low for less than about 2 ns before the edge (tt), hence 2.5 ns low before each tested edge.
* energy, relaxed run only: CLK edges at 32 (Q falls), 36 (D = Q = 0), 40.4 (Q rises) and 44.4 ns (D = Q = 1),
* each high for 1.5 ns; D rises at 39.4 ns, falls at 48.4 and rises at 49.9 ns with CLK low
Vclk clk 0 PWL(0 0
+ {0.3n-ramp/2} 0 {0.3n+ramp/2} {vdd} {1.3n-ramp/2} {vdd} {1.3n+ramp/2} 0
+ {3.8n-ramp/2} 0 {3.8n+ramp/2} {vdd} {5.8n-ramp/2} {vdd} {5.8n+ramp/2} 0
+ {7.8n-ramp/2} 0 {7.8n+ramp/2} {vdd} {8.8n-ramp/2} {vdd} {8.8n+ramp/2} 0
+ {11.3n-ramp/2} 0 {11.3n+ramp/2} {vdd} {13.3n-ramp/2} {vdd} {13.3n+ramp/2} 0
+ {15.3n-ramp/2} 0 {15.3n+ramp/2} {vdd} {16.3n-ramp/2} {vdd} {16.3n+ramp/2} 0
+ {18.8n-ramp/2} 0 {18.8n+ramp/2} {vdd} {20.8n-ramp/2} {vdd} {20.8n+ramp/2} 0
+ {22.8n-ramp/2} 0 {22.8n+ramp/2} {vdd} {23.8n-ramp/2} {vdd} {23.8n+ramp/2} 0
+ {26.3n-ramp/2} 0 {26.3n+ramp/2} {vdd} {28.3n-ramp/2} {vdd} {28.3n+ramp/2} 0
+ {32n-ramp/2} 0 {32n+ramp/2} {vdd} {33.5n-ramp/2} {vdd} {33.5n+ramp/2} 0
+ {36n-ramp/2} 0 {36n+ramp/2} {vdd} {37.5n-ramp/2} {vdd} {37.5n+ramp/2} 0
+ {40.4n-ramp/2} 0 {40.4n+ramp/2} {vdd} {41.9n-ramp/2} {vdd} {41.9n+ramp/2} 0
+ {44.4n-ramp/2} 0 {44.4n+ramp/2} {vdd} {45.9n-ramp/2} {vdd} {45.9n+ramp/2} 0
+ )

* tested offsets (ns); these are the relaxed run's, D settled 1.8 ns before a tested edge and held 1.6 ns
* after it
.param o_setup_rise_dfrsbq=1.8 o_setup_rise_dfbbp=1.8 o_setup_rise_dfrtp=1.8 o_setup_rise_dfstp=1.8
.param o_hold_rise_dfrsbq=1.6 o_hold_rise_dfbbp=1.6 o_hold_rise_dfrtp=1.6 o_hold_rise_dfstp=1.6
.param o_setup_fall_dfrsbq=1.8 o_setup_fall_dfbbp=1.8 o_setup_fall_dfrtp=1.8 o_setup_fall_dfstp=1.8
.param o_hold_fall_dfrsbq=1.6 o_hold_fall_dfbbp=1.6 o_hold_fall_dfrtp=1.6 o_hold_fall_dfstp=1.6

* each copy on its own supply; SET_B and RESET_B inactive (high), Q and Q_N loaded alike
Vd_dfrsbq d_dfrsbq 0 PWL(0 0 {3.8n-o_setup_rise_dfrsbq*1n-ramp/2} 0 {3.8n-o_setup_rise_dfrsbq*1n+ramp/2} {vdd}
+ {8.4n-ramp/2} {vdd} {8.4n+ramp/2} 0 {11.3n+o_hold_rise_dfrsbq*1n-ramp/2} 0 {11.3n+o_hold_rise_dfrsbq*1n+ramp/2} {vdd}
+ {18.8n-o_setup_fall_dfrsbq*1n-ramp/2} {vdd} {18.8n-o_setup_fall_dfrsbq*1n+ramp/2} 0 {23.4n-ramp/2} 0 {23.4n+ramp/2} {vdd}
+ {26.3n+o_hold_fall_dfrsbq*1n-ramp/2} {vdd} {26.3n+o_hold_fall_dfrsbq*1n+ramp/2} 0 {39.4n-ramp/2} 0 {39.4n+ramp/2} {vdd}
+ {48.4n-ramp/2} {vdd} {48.4n+ramp/2} 0 {49.9n-ramp/2} 0 {49.9n+ramp/2} {vdd})
Vd_dfbbp d_dfbbp 0 PWL(0 0 {3.8n-o_setup_rise_dfbbp*1n-ramp/2} 0 {3.8n-o_setup_rise_dfbbp*1n+ramp/2} {vdd}
+ {8.4n-ramp/2} {vdd} {8.4n+ramp/2} 0 {11.3n+o_hold_rise_dfbbp*1n-ramp/2} 0 {11.3n+o_hold_rise_dfbbp*1n+ramp/2} {vdd}
+ {18.8n-o_setup_fall_dfbbp*1n-ramp/2} {vdd} {18.8n-o_setup_fall_dfbbp*1n+ramp/2} 0 {23.4n-ramp/2} 0 {23.4n+ramp/2} {vdd}
+ {26.3n+o_hold_fall_dfbbp*1n-ramp/2} {vdd} {26.3n+o_hold_fall_dfbbp*1n+ramp/2} 0 {39.4n-ramp/2} 0 {39.4n+ramp/2} {vdd}
+ {48.4n-ramp/2} {vdd} {48.4n+ramp/2} 0 {49.9n-ramp/2} 0 {49.9n+ramp/2} {vdd})
Vd_dfrtp d_dfrtp 0 PWL(0 0 {3.8n-o_setup_rise_dfrtp*1n-ramp/2} 0 {3.8n-o_setup_rise_dfrtp*1n+ramp/2} {vdd}
+ {8.4n-ramp/2} {vdd} {8.4n+ramp/2} 0 {11.3n+o_hold_rise_dfrtp*1n-ramp/2} 0 {11.3n+o_hold_rise_dfrtp*1n+ramp/2} {vdd}
+ {18.8n-o_setup_fall_dfrtp*1n-ramp/2} {vdd} {18.8n-o_setup_fall_dfrtp*1n+ramp/2} 0 {23.4n-ramp/2} 0 {23.4n+ramp/2} {vdd}
+ {26.3n+o_hold_fall_dfrtp*1n-ramp/2} {vdd} {26.3n+o_hold_fall_dfrtp*1n+ramp/2} 0 {39.4n-ramp/2} 0 {39.4n+ramp/2} {vdd}
+ {48.4n-ramp/2} {vdd} {48.4n+ramp/2} 0 {49.9n-ramp/2} 0 {49.9n+ramp/2} {vdd})
Vd_dfstp d_dfstp 0 PWL(0 0 {3.8n-o_setup_rise_dfstp*1n-ramp/2} 0 {3.8n-o_setup_rise_dfstp*1n+ramp/2} {vdd}
+ {8.4n-ramp/2} {vdd} {8.4n+ramp/2} 0 {11.3n+o_hold_rise_dfstp*1n-ramp/2} 0 {11.3n+o_hold_rise_dfstp*1n+ramp/2} {vdd}
+ {18.8n-o_setup_fall_dfstp*1n-ramp/2} {vdd} {18.8n-o_setup_fall_dfstp*1n+ramp/2} 0 {23.4n-ramp/2} 0 {23.4n+ramp/2} {vdd}
+ {26.3n+o_hold_fall_dfstp*1n-ramp/2} {vdd} {26.3n+o_hold_fall_dfstp*1n+ramp/2} 0 {39.4n-ramp/2} 0 {39.4n+ramp/2} {vdd}
+ {48.4n-ramp/2} {vdd} {48.4n+ramp/2} 0 {49.9n-ramp/2} 0 {49.9n+ramp/2} {vdd})
Vdd_dfrsbq vdd_dfrsbq 0 {vdd}
Vdd_dfbbp vdd_dfbbp 0 {vdd}
Vdd_dfrtp vdd_dfrtp 0 {vdd}
Vdd_dfstp vdd_dfstp 0 {vdd}
Xdfrsbq clk d_dfrsbq vdd_dfrsbq vdd_dfrsbq 0 0 vdd_dfrsbq vdd_dfrsbq q_dfrsbq ul_dfrsbq_1
Xdfbbp clk d_dfbbp vdd_dfbbp vdd_dfbbp 0 0 vdd_dfbbp vdd_dfbbp q_dfbbp qn_dfbbp sky130_fd_sc_hd__dfbbp_1
Xdfrtp clk d_dfrtp vdd_dfrtp 0 0 vdd_dfrtp vdd_dfrtp q_dfrtp sky130_fd_sc_hd__dfrtp_1
Xdfstp clk d_dfstp vdd_dfstp 0 0 vdd_dfstp vdd_dfstp q_dfstp sky130_fd_sc_hd__dfstp_1
Cq_dfrsbq q_dfrsbq 0 {load}
Cq_dfbbp q_dfbbp 0 {load}
Cq_dfrtp q_dfrtp 0 {load}
Cq_dfstp q_dfstp 0 {load}
Cqn_dfbbp qn_dfbbp 0 {load}

.control
set num_threads=1
setplot const
let vdd = @VDD@
let vhalf = 0.5*vdd
let vlow = 0.2*vdd
let vhigh = 0.8*vdd
set cells = ( _dfrsbq _dfbbp _dfrtp _dfstp )
set tests = ( _setup_rise _hold_rise _setup_fall _hold_fall )
* each test's tested edge (s), the way Q goes there, its first bounds (ns)
let edge_setup_rise = 3.8e-9
let edge_hold_rise = 11.3e-9
let edge_setup_fall = 18.8e-9
let edge_hold_fall = 26.3e-9
let up_setup_rise = 1
let up_hold_rise = 0
let up_setup_fall = 0
let up_hold_fall = 1
let first_hi_setup_rise = @SETUP_HI@
let first_hi_setup_fall = @SETUP_HI@
let first_lo_setup_rise = @SETUP_LO@
let first_lo_setup_fall = @SETUP_LO@
let first_hi_hold_rise = @HOLD_HI@
let first_hi_hold_fall = @HOLD_HI@
let first_lo_hold_rise = @HOLD_LO@
let first_lo_hold_fall = @HOLD_LO@
foreach test $tests
  foreach cell $cells
    let check_time$test$cell = 0
    let level_edge$test$cell = 0
    let level_check$test$cell = 0
    let level_end$test$cell = 0
  end
end

* relaxed run: every test with D settled long before and held long after its edge, then the energy edges
tran @STEP@ 54.4n
foreach cell $cells
  meas tran delay_fall$cell trig v(clk) val=$&vhalf rise=1 td=31.5n targ v(q$cell) val=$&vhalf fall=1 td=31.5n
  meas tran delay_rise$cell trig v(clk) val=$&vhalf rise=1 td=39.9n targ v(q$cell) val=$&vhalf rise=1 td=39.9n
  meas tran slew_fall$cell trig v(q$cell) val=$&vhigh fall=1 td=31.5n targ v(q$cell) val=$&vlow fall=1 td=31.5n
  meas tran slew_rise$cell trig v(q$cell) val=$&vlow rise=1 td=39.9n targ v(q$cell) val=$&vhigh rise=1 td=39.9n
  meas tran charge_q_fall$cell integ i(vdd$cell) from=31.5n to=35n
  meas tran charge_clock_low$cell integ i(vdd$cell) from=35.5n to=39n
  meas tran charge_q_rise$cell integ i(vdd$cell) from=39.9n to=43.4n
  meas tran charge_clock_high$cell integ i(vdd$cell) from=43.9n to=47.4n
  meas tran charge_data$cell integ i(vdd$cell) from=47.9n to=51.4n
  meas tran current_leak$cell avg i(vdd$cell) from=52.9n to=54.4n
end
foreach test $tests
  let cur = edge$test - 0.5e-9
  if up$test
    set way = rise
  else
    set way = fall
  end
  foreach cell $cells
    meas tran relaxed$test$cell trig v(clk) val=$&vhalf rise=1 td=$&cur targ v(q$cell) val=$&vhalf $way=1 td=$&cur
    let const.check_time$test$cell = edge$test + @MARGIN@*relaxed$test$cell
  end
end
* the figures go to figures.txt: on ngspice.out, lines that stdout still buffers can be split by the model
* warnings that each analysis writes to stderr
foreach cell $cells
  foreach name delay_fall delay_rise slew_fall slew_rise charge_q_fall charge_clock_low charge_q_rise
+ charge_clock_high charge_data current_leak
    let cur = $name$cell
    echo $name$cell = $&cur >> figures.txt
  end
end
foreach test $tests
  foreach cell $cells
    let cur = relaxed$test$cell
    echo relaxed$test$cell = $&cur >> figures.txt
  end
end
setplot const
foreach test $tests
  foreach cell $cells
    let cur = check_time$test$cell
    echo check_time$test$cell = $&cur >> figures.txt
  end
end

* each search: its first trial at the upper bound, then steps of WIDEN away from what is known until a trial
* passes and one fails (at most BRACKET_STEPS trials), then HALVINGS halvings; each trial is printed as it runs
foreach test $tests
  foreach cell $cells
    let found_pass$test$cell = 0
    let found_fail$test$cell = 0
    let lo$test$cell = 0
    let hi$test$cell = 0
    let bracket$test$cell = 0
    let halved$test$cell = 0
    let done$test$cell = 0
    let nopass$test$cell = 0
    let overrun$test$cell = 0
    let trials$test$cell = 0
  end
end
let widen = @WIDEN@
let steps = @BRACKET_STEPS@ + @HALVINGS@
let trial = 0
let busy = 1
while busy > 0
  let trial = trial + 1
  foreach test $tests
    foreach cell $cells
      if done$test$cell = 0
        if found_pass$test$cell = 0
          if found_fail$test$cell = 0
            let next$test$cell = first_hi$test
          else
            let next$test$cell = lo$test$cell + widen
          end
        else
          if found_fail$test$cell = 0
            let next$test$cell = hi$test$cell - widen
            if first_lo$test < next$test$cell
              let next$test$cell = first_lo$test
            end
          else
            let next$test$cell = (lo$test$cell + hi$test$cell)/2
          end
        end
        let cur = next$test$cell
        alterparam o$test$cell = $&cur
      end
    end
  end
  reset
  tran @STEP@ 30n
  foreach test $tests
    let at_edge = edge$test
    let at_end = edge$test + 3.6e-9
    foreach cell $cells
      if done$test$cell = 0
        let cur = check_time$test$cell
        meas tran at_check$test$cell find v(q$cell) at=$&cur
        meas tran at_edge$test$cell find v(q$cell) at=$&at_edge
        meas tran at_end$test$cell find v(q$cell) at=$&at_end
        let const.level_check$test$cell = at_check$test$cell
        let const.level_edge$test$cell = at_edge$test$cell
        let const.level_end$test$cell = at_end$test$cell
      end
    end
  end
  setplot const
  let busy = 0
  foreach test $tests
    foreach cell $cells
      if done$test$cell = 0
        let sign = 2*up$test - 1
        let ok = (sign*(level_edge$test$cell - vhalf) lt 0) & (sign*(level_check$test$cell - vhalf) gt 0)
        let ok = ok & (sign*(level_end$test$cell - vhalf) gt 0)
        echo ran$&trial$test$cell = 1 >> figures.txt
        let cur = next$test$cell
        echo offset$&trial$test$cell = $&cur >> figures.txt
        let cur = level_edge$test$cell
        echo edge$&trial$test$cell = $&cur >> figures.txt
        let cur = level_check$test$cell
        echo check$&trial$test$cell = $&cur >> figures.txt
        let cur = level_end$test$cell
        echo final$&trial$test$cell = $&cur >> figures.txt
        echo pass$&trial$test$cell = $&ok >> figures.txt
        let trials$test$cell = trial
        let closed = found_pass$test$cell & found_fail$test$cell
        if ok
          if found_pass$test$cell = 0
            let hi$test$cell = next$test$cell
          end
          if next$test$cell < hi$test$cell
            let hi$test$cell = next$test$cell
          end
          let found_pass$test$cell = 1
        else
          if found_fail$test$cell = 0
            let lo$test$cell = next$test$cell
          end
          if next$test$cell > lo$test$cell
            let lo$test$cell = next$test$cell
          end
          let found_fail$test$cell = 1
        end
        if closed
          let halved$test$cell = halved$test$cell + 1
        else
          let bracket$test$cell = bracket$test$cell + 1
        end
        if found_pass$test$cell & found_fail$test$cell
          if halved$test$cell = @HALVINGS@
            let done$test$cell = 1
          end
        else
          if bracket$test$cell = @BRACKET_STEPS@
            let done$test$cell = 1
            if found_pass$test$cell
              let overrun$test$cell = 1
            else
              let nopass$test$cell = 1
            end
          end
        end
        if done$test$cell = 0
          let busy = 1
        end
      end
    end
  end
  if trial = steps
    let busy = 0
  end
end

* every search: its flags and bounds, then the trials it did not run, padded to the step count
foreach test $tests
  foreach cell $cells
    if done$test$cell = 0
      let overrun$test$cell = 1
    end
    let cur = nopass$test$cell
    echo nopass$test$cell = $&cur >> figures.txt
    let cur = overrun$test$cell
    echo overrun$test$cell = $&cur >> figures.txt
    let cur = trials$test$cell
    echo trials$test$cell = $&cur >> figures.txt
    let cur = found_pass$test$cell
    echo found_pass$test$cell = $&cur >> figures.txt
    let cur = found_fail$test$cell
    echo found_fail$test$cell = $&cur >> figures.txt
    let cur = lo$test$cell
    echo lo$test$cell = $&cur >> figures.txt
    let cur = hi$test$cell
    echo hi$test$cell = $&cur >> figures.txt
    let number = trials$test$cell + 1
    while number <= steps
      echo ran$&number$test$cell = 0 >> figures.txt
      echo offset$&number$test$cell = 0 >> figures.txt
      echo edge$&number$test$cell = 0 >> figures.txt
      echo check$&number$test$cell = 0 >> figures.txt
      echo final$&number$test$cell = 0 >> figures.txt
      echo pass$&number$test$cell = 0 >> figures.txt
      let number = number + 1
    end
  end
end
echo compare_end = 1 >> figures.txt
echo compare_end = 1
.endc
.end
