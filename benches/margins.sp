ingamp operating margins of the folded signal path and the EOG leakage, on the core's schematic
.include circuits/ingamp.spice
.include circuits/ingamp_input.spice
.include circuits/ingamp_output.spice
.include circuits/ingamp_cmfb.spice
.include circuits/ingamp_varactor.spice
.include circuits/ingamp_mode.spice
.param mode_v=0 code=8 offset=0
.include benches/fixture.spice
vdd vdd 0 {vdd}

* The sign-off simulates the drawn core from its extraction, whose devices are renumbered, so
* the margins are read from a copy of the core wired as ingamp_core.
.subckt core_schematic inp inn outp outn vctrl vref mode nb pb vcn vcp fold_p fold_n vdd vss
xinput inp inn outp outn nb pb vcn vcp ncm fold_p fold_n vdd vss ingamp_input
xoutput outp outn vref cm pb en en_b park park_b vdd vss ingamp_output
xcmfb outp outn vref ncm cm nb pb vdd vss ingamp_cmfb
xvaractor outp outn vctrl vref en en_b park park_b vss ingamp_varactor
xmode mode en en_b park park_b vdd vss ingamp_mode
.ends core_schematic

xbias ibias mode pb vcn vcp vdd 0 ingamp_bias
xdac trim3 trim2 trim1 trim0 vctrl vref vdd 0 ingamp_dac
xoffset offset4 offset3 offset2 offset1 offset0 fold_p fold_n pb vdd 0 ingamp_offset
xcore inp inn outp outn vctrl vref mode ibias pb vcn vcp fold_p fold_n vdd 0 core_schematic
xwell vctrl 0 cparasitic c=45p

vcm cm_in 0 {vdd/2}
rsp cm_in inp 10k
rsn cm_in inn 10k

.control
op

* Vds - Vdsat of every device on the folded signal path
* A series stack is saturated when its drain-side device is, so each stack prints that device
* (suffix _1) under the stack's name.
foreach dev xntail xncas1 xncas2
  let margin = @n.xcore.xinput.{$dev}.nsg13_lv_nmos[vds] - @n.xcore.xinput.{$dev}.nsg13_lv_nmos[vdss]
  echo "vds_margin_{$dev} = $&margin"
end
foreach dev xnin1 xnin2 xnfold1 xnfold2 xncm1 xncm2
  let margin = @n.xcore.xinput.{$dev}_1.nsg13_lv_nmos[vds] - @n.xcore.xinput.{$dev}_1.nsg13_lv_nmos[vdss]
  echo "vds_margin_{$dev} = $&margin"
end
foreach dev xptail xpcas1 xpcas2
  let margin = @n.xcore.xinput.{$dev}.nsg13_lv_pmos[vds] - @n.xcore.xinput.{$dev}.nsg13_lv_pmos[vdss]
  echo "vds_margin_{$dev} = $&margin"
end
foreach dev xpin1 xpin2 xpfold1 xpfold2
  let margin = @n.xcore.xinput.{$dev}_1.nsg13_lv_pmos[vds] - @n.xcore.xinput.{$dev}_1.nsg13_lv_pmos[vdss]
  echo "vds_margin_{$dev} = $&margin"
end

alterparam mode_v=1
reset
op

* EOG mode: what the switched-off joined unit still passes into each output, beside the live unit
* PSP reports a device's current parts from whichever terminal is higher, so the current into the
* output is summed from that side of the switch.
foreach side p n
  let sub_high = v(xcore.xoutput.sub{$side}) >= v(out{$side})
  if sub_high
    let leak = @n.xcore.xoutput.xsw{$side}.nsg13_lv_nmos[ids] + @n.xcore.xoutput.xsw{$side}.nsg13_lv_nmos[igs] + @n.xcore.xoutput.xsw{$side}.nsg13_lv_nmos[ijs]
  else
    let leak = -@n.xcore.xoutput.xsw{$side}.nsg13_lv_nmos[ids] + @n.xcore.xoutput.xsw{$side}.nsg13_lv_nmos[igd] + @n.xcore.xoutput.xsw{$side}.nsg13_lv_nmos[ijd]
  end
  let leak_off_na = leak*1e9
  let live_unit_na = @n.xcore.xoutput.xf{$side}_15.nsg13_lv_nmos[ids]*1e9
  echo "leak_off_na = $&leak_off_na"
  echo "live_unit_na = $&live_unit_na"
end
.endc
.end
