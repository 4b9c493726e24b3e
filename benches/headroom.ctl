* Least Vds - Vdsat of each OTA device class at the present operating point, kept as the
* worst over every call in const.headroom (input pair, NMOS cascode, PMOS cascode, PMOS source, tail)
* Set before: headroom_input, headroom_ncascode, headroom_pcascode, headroom_psource and
* headroom_tail, each a list of device paths such as n.xcore.xf3.nsg13_lv_pmos.
.control
foreach device $headroom_input
  let margin = abs(@{$device}[vds]) - abs(@{$device}[vdss])
  if margin < const.headroom[0]
    let const.headroom[0] = margin
  end
end
foreach device $headroom_ncascode
  let margin = abs(@{$device}[vds]) - abs(@{$device}[vdss])
  if margin < const.headroom[1]
    let const.headroom[1] = margin
  end
end
foreach device $headroom_pcascode
  let margin = abs(@{$device}[vds]) - abs(@{$device}[vdss])
  if margin < const.headroom[2]
    let const.headroom[2] = margin
  end
end
foreach device $headroom_psource
  let margin = abs(@{$device}[vds]) - abs(@{$device}[vdss])
  if margin < const.headroom[3]
    let const.headroom[3] = margin
  end
end
foreach device $headroom_tail
  let margin = abs(@{$device}[vds]) - abs(@{$device}[vdss])
  if margin < const.headroom[4]
    let const.headroom[4] = margin
  end
end
.endc
