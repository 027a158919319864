ingamp passband of both modes at every trim code
.include circuits/ingamp.spice
.param mode_v=0 code=8 offset=0
.include benches/fixture.spice
vdd vdd 0 {vdd}
xdut inp inn outp outn ibias mode trim3 trim2 trim1 trim0 offset4 offset3 offset2 offset1 offset0 vdd 0 ingamp

* first guess of vref at half the supply: with no guess the operating point at slow, and with
* every tap of the DAC string guessed the one at tt, ran the rhigh model to NaN
.nodeset v(xdut.vref)={vdd/2}

vcm cm_in 0 {vdd/2}
vinp sp cm_in dc 0 ac 0.5
vinn sn cm_in dc 0 ac 0.5 180
rsp sp inp 10k
rsn sn inn 10k

.control
op
let supply = v(vdd)
set vsupply = "$&supply"

foreach mode_level 0 1
  if $mode_level = 1
    set mode = eog
    alter vmode dc = $vsupply
  else
    set mode = emg
  end
  foreach code 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15
    * code pins from the code's bits
    let level3 = $vsupply*(floor({$code}/8) - 2*floor({$code}/16))
    let level2 = $vsupply*(floor({$code}/4) - 2*floor({$code}/8))
    let level1 = $vsupply*(floor({$code}/2) - 2*floor({$code}/4))
    let level0 = $vsupply*({$code} - 2*floor({$code}/2))
    alter vtrim3 dc = $&level3
    alter vtrim2 dc = $&level2
    alter vtrim1 dc = $&level1
    alter vtrim0 dc = $&level0
    if $mode_level = 0
      ac dec 50 10 100k
      let gain = db(v(outp)-v(outn))
      meas ac m_gain find gain at=100
    else
      ac dec 50 0.1 1k
      let gain = db(v(outp)-v(outn))
      meas ac m_gain find gain at=1
    end
    let edge = m_gain - 3.0103
    meas ac m_fc when gain=edge fall=1
    echo "fc_{$mode}_hz_code$code = $&m_fc"
    set wr_singlescale
    set wr_vecnames
    set file = ac_{$mode}_code{$code}.txt
    wrdata $file gain
  end
end
.endc
.end
