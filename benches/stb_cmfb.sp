ingamp common-mode loop phase margin, two-injection at the CMFB output
.include circuits/ingamp.spice
.include circuits/ingamp_input.spice
.include circuits/ingamp_output.spice
.include circuits/ingamp_cmfb.spice
.include circuits/ingamp_varactor.spice
.include circuits/ingamp_mode.spice
.param mode_v=0 code=8 offset=0
.include benches/fixture.spice
vdd vdd 0 {vdd}

* the core wired as ingamp_core, with the CMFB output line broken for injection
.subckt core_break inp inn outp outn vctrl vref mode nb pb vcn vcp fold_p fold_n ncm_amp ncm_sink vdd vss
xinput inp inn outp outn nb pb vcn vcp ncm_sink fold_p fold_n vdd vss ingamp_input
xoutput outp outn vref cm pb en en_b park park_b vdd vss ingamp_output
xcmfb outp outn vref ncm_amp cm nb pb vdd vss ingamp_cmfb
xvaractor outp outn vctrl vref en en_b park park_b vss ingamp_varactor
xmode mode en en_b park park_b vdd vss ingamp_mode
.ends core_break

xbias ibias mode pb vcn vcp vdd 0 ingamp_bias
xdac trim3 trim2 trim1 trim0 vctrl vref vdd 0 ingamp_dac
xoffset offset4 offset3 offset2 offset1 offset0 fold_p fold_n pb vdd 0 ingamp_offset
xcore inp inn outp outn vctrl vref mode ibias pb vcn vcp fold_p fold_n ncm_a ncm_s vdd 0 core_break
* the varactor well's junction estimate, as in ingamp
xwell vctrl 0 cparasitic c=45p

* first guess of the DAC string, each tap at its share of the supply, as in the trim decks
.nodeset v(xdac.tap1)={vdd*1/16} v(xdac.tap2)={vdd*2/16} v(xdac.tap3)={vdd*3/16} v(xdac.tap4)={vdd*4/16} v(xdac.tap5)={vdd*5/16} v(xdac.tap6)={vdd*6/16} v(xdac.tap7)={vdd*7/16} v(vref)={vdd/2} v(xdac.tap9)={vdd*9/16} v(xdac.tap10)={vdd*10/16} v(xdac.tap11)={vdd*11/16} v(xdac.tap12)={vdd*12/16} v(xdac.tap13)={vdd*13/16} v(xdac.tap14)={vdd*14/16} v(xdac.tap15)={vdd*15/16}

* voltage and current injection; the sink gates keep their own load on the far side
vinj ncm_s ncm_a dc 0 ac 1
iinj 0 ncm_s dc 0 ac 0

vcm cm_in 0 {vdd/2}
rsp cm_in inp 10k
rsn cm_in inn 10k

.control
* Tv and Ti for each mode and trim code go to files; benches/stb_post.tcl combines them.
* The code sets the varactors on the outputs, the loop's dominant pole, so every code is read.
set wr_singlescale
set wr_vecnames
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
    alter vinj acmag=1
    alter iinj acmag=0
    ac dec 50 0.01 10meg
    let tv = -v(ncm_a)/v(ncm_s)
    set tv_plot = $curplot
    alter vinj acmag=0
    alter iinj acmag=1
    ac dec 50 0.01 10meg
    let ti = i(vinj)/(1-i(vinj))
    let tv = {$tv_plot}.tv
    let tv_re = real(tv)
    let tv_im = imag(tv)
    let ti_re = real(ti)
    let ti_im = imag(ti)
    set file = stb_{$mode}_code{$code}.txt
    wrdata $file tv_re tv_im ti_re ti_im
  end
end
.endc
.end
