OTA output devices at the ends of the output range, amplify loop closed at DC
.param vdd=1.2
.param vod=0
.options num_threads=1 gmin=1e-16
.include amplify.inc

Xota topn topp outp outn o1p o1n vcmfb ibias_a vdd 0 ota
* see ota_gain: keeps the operating point off the railed solution at ss, 0 C
.nodeset v(outp)={vop} v(outn)={von} v(o1p)=0.62 v(o1n)=0.62 v(vcmfb)=0.6 v(sense)=0.42 v(xota.tail)=0.2

* Device probes need the schematic's device names, which an extraction renumbers, so this bench
* is run with --schematic and holds no row.
.control
set num_threads=1
foreach target -0.6 0 0.6
  alterparam vod = $target
  reset
  op
  let vd = v(outp) - v(outn)
  let m9p = @n.xota.xm9p.nsg13_lv_pmos[vds] - @n.xota.xm9p.nsg13_lv_pmos[vdss]
  let m9n = @n.xota.xm9n.nsg13_lv_pmos[vds] - @n.xota.xm9n.nsg13_lv_pmos[vdss]
  let m11p = @n.xota.xm11p.nsg13_lv_nmos[vds] - @n.xota.xm11p.nsg13_lv_nmos[vdss]
  let m11n = @n.xota.xm11n.nsg13_lv_nmos[vds] - @n.xota.xm11n.nsg13_lv_nmos[vdss]
  let i11p = 1e6 * @n.xota.xm11p.nsg13_lv_nmos[ids]
  let i11n = 1e6 * @n.xota.xm11n.nsg13_lv_nmos[ids]
  let i9p = 1e6 * @n.xota.xm9p.nsg13_lv_pmos[ids]
  let i9n = 1e6 * @n.xota.xm9n.nsg13_lv_pmos[ids]
  echo "vod $target: output $&vd V"
  echo "  m9p vds-vdsat $&m9p V, m9n $&m9n V, m11p $&m11p V, m11n $&m11n V"
  echo "  m9p $&i9p uA, m9n $&i9n uA, m11p $&i11p uA, m11n $&i11n uA"
end
.endc
.end
