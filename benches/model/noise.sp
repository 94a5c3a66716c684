hokfilt model noise: both integrators held in each clock state, each amplifying pair balanced
.include ../../spice/integrator1.spice
.include ../../spice/integrator2.spice
.include phases.spice

.param vsum1={0.32*vdd}
.param vsum2={0.32*vdd}
.param balance1=0
.param balance2=0
.param servo=0
vdd vdd 0 {vdd}

* the floating CI plate of each resetting integrator has no DC path
.option method=gear reltol=1e-4 rshunt=1e12

* sum and difference of each correlated pair, for the pair's covariance
ea1plus amplify1_plus st1 state1 0 1
ea1minus amplify1_minus st1 state1 0 -1
eb1 rst1 0 ob1p ob1n 1
eb1plus reset1_plus rst1 sb1p sb1n 1
eb1minus reset1_minus rst1 sb1p sb1n -1
eb2plus amplify2_plus st2 state2 0 1
eb2minus amplify2_minus st2 state2 0 -1
ea2 rst2 0 oa2p oa2n 1
ea2plus reset2_plus rst2 sa2p sa2n 1
ea2minus reset2_minus rst2 sa2p sa2n -1

.control
set num_threads=1
set norefvalue
set wr_singlescale
set wr_vecnames

foreach index 1 2 3 4 5 6 7 8
  if $index = 1
    set probe = amplify1_out
    noise v(oa1p, oa1n) vd1 dec 20 1k 10g 1
  end
  if $index = 2
    set probe = amplify1_state
    noise v(state1) vd1 dec 20 1k 10g 1
  end
  if $index = 3
    set probe = reset2_sum
    noise v(sa2p, sa2n) vd1 dec 20 1k 10g 1
  end
  if $index = 4
    set probe = reset2_out
    noise v(oa2p, oa2n) vd1 dec 20 1k 10g 1
  end
  if $index = 5
    set probe = reset1_sum
    noise v(sb1p, sb1n) vd2 dec 20 1k 10g 1
  end
  if $index = 6
    set probe = reset1_out
    noise v(ob1p, ob1n) vd2 dec 20 1k 10g 1
  end
  if $index = 7
    set probe = amplify2_out
    noise v(ob2p, ob2n) vd2 dec 20 1k 10g 1
  end
  if $index = 8
    set probe = amplify2_state
    noise v(state2) vd2 dec 20 1k 10g 1
  end
  echo "{$probe}_vrms = $&onoise_total"
  print all > contributions_{$probe}.txt
  setplot previous
  wrdata noise_{$probe}.txt onoise_spectrum
end

* var(a + b) - var(a - b) = 4 cov(a, b), from the totals alone
foreach pair amplify1 reset2
  noise v({$pair}_plus) vd1 dec 20 1k 10g
  echo "{$pair}_plus_vrms = $&onoise_total"
  noise v({$pair}_minus) vd1 dec 20 1k 10g
  echo "{$pair}_minus_vrms = $&onoise_total"
end
foreach pair reset1 amplify2
  noise v({$pair}_plus) vd2 dec 20 1k 10g
  echo "{$pair}_plus_vrms = $&onoise_total"
  noise v({$pair}_minus) vd2 dec 20 1k 10g
  echo "{$pair}_minus_vrms = $&onoise_total"
end
.endc
.end
