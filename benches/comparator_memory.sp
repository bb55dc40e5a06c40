comparator memory: trip point after a run of high and after a run of low decisions, at 4 and 8 MHz

.param period=250n vrun=0 vtest=0

* supplies
vdda vdda 0 {vdd}
vddd vddd 0 {vddd}

* Three run decisions at vrun, then the test decision at vtest. The first run
* decision is checked, so that a run that does not decide is counted. The input
* moves just after the third run decision's falling clock edge, as the DAC
* moves P and N in the converter.
vinp inp_src 0 pwl(0 {0.5+vrun/2} {5n+2.5*period+2n} {0.5+vrun/2} {5n+2.5*period+4n} {0.5+vtest/2})
vinn inn_src 0 pwl(0 {0.5-vrun/2} {5n+2.5*period+2n} {0.5-vrun/2} {5n+2.5*period+4n} {0.5-vtest/2})
rinp inp_src inp 100
rinn inn_src inn 100
xcthp inp 0 cparasitic c=20p
xcthn inn 0 cparasitic c=20p

* comparator clock high for half of each converter cycle, through a kit buffer
vclock clock_src 0 pulse(0 {vddd} 5n 1n 1n {period/2-1n} {period})
xclock clkc clock_src vddd 0 sg13g2_buf_2

* trim code 32
vtrim_low trim_low 0 0
vtrim_high trim_high 0 {vddd}
xdut inp inn clkc outp outn trim_low trim_low trim_low trim_low trim_low trim_high vdda 0 comparator

* logic input load
xloadp outp_logic outp vddd 0 sg13g2_buf_1
xloadn outn_logic outn vddd 0 sg13g2_buf_1
xwirep outp 0 cparasitic c=5f
xwiren outn 0 cparasitic c=5f

.save v(outp) v(outn)

.control
option noinit
set clocks = ( 4 8 )
let largest = 0
let wrong = 0
foreach mhz $clocks
  let period = 1e-6/$mhz
  alterparam period = $&period
  let t_read = 5n + 3.5*period - 2n
  let t_first = 5n + 0.5*period - 2n
  let t_stop = 5n + 3.5*period
  foreach run 1 -1
    let vrun = 20m*$run
    alterparam vrun = $&vrun

    * trip point of the test decision by bisection
    let low = -3m
    let high = 3m
    let step = 0
    while step < 12
      let middle = (low + high)/2
      alterparam vtest = $&middle
      reset
      tran 0.1n $&t_stop 0 0.2n
      meas tran vp find v(outp) at=$&t_read
      meas tran vn find v(outn) at=$&t_read
      meas tran vp_first find v(outp) at=$&t_first
      meas tran vn_first find v(outn) at=$&t_first
      if (vp_first - vn_first)*$run < 0
        let wrong = wrong + 1
      end
      if vp > vn
        let high = middle
      else
        let low = middle
      end
      destroy all
      let step = step + 1
    end
    let trip_mv = 1000*(low + high)/2
    if $run > 0
      let trip_high = trip_mv
      echo "trip_{$mhz}mhz_after_high_mv = $&trip_mv"
    else
      let trip_low = trip_mv
      echo "trip_{$mhz}mhz_after_low_mv = $&trip_mv"
    end
  end
  let memory = trip_high - trip_low
  echo "memory_{$mhz}mhz_mv = $&memory"
  if abs(memory) > largest
    let largest = abs(memory)
  end
end
echo "memory_mv = $&largest"
echo "wrong_run_decisions = $&wrong"
.endc

.end
