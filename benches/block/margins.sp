Atigm saturation margins of the loop, bias and sink devices
* Run from a folder that holds corner.spice (scripts/block.py writes it).
.include corner.spice
.include ../../../spice/atigm_core.spice
.include ../../../spice/atigm_casbias.spice
.include ../../../spice/atigm_c1.spice
.include ../../../spice/atigm_sink.spice
.include ../../../spice/atigm.spice
.param en=1 rng=1 code=16 tramp=10u
.include ../../../benches/harness.spice

vout0 iout0 l0 0
xload0 l0 l0 vload vload sky130_fd_pr__pfet_01v8_lvt w=40 l=2 ad=11.6 as=11.6 pd=80.58 ps=80.58

.control
set num_threads=1
set loopn = ( xcore.xloop.xm1 xcore.xloop.xm1c xcore.xloop.xm2a xcore.xloop.xm2ca )
set loopp = ( xcore.xloop.xmp1 xcore.xloop.xmp1c xcore.xloop.xmp2 xcore.xloop.xmp2c )
set biasn = ( xcasbias.xmnt xcasbias.xmnb xcasbias.xmnp xcasbias.xmst xcasbias.xmsb xcasbias.xmoc xcasbias.xmob )
set biasp = ( xcasbias.xmpn xcasbias.xmpt xcasbias.xmpb xcasbias.xmps xcasbias.xmpo xcasbias.xmpoc )
set startn = ( xcore.xstartup.xmip xcore.xstartup.xmic )

foreach range 1 0
 alterparam rng=$range
 foreach point 3 7 11 12 16 19 20 23 26 31
  alterparam code=$point
  foreach supply 1.45 1.62 1.98
    alterparam vdd=$supply
    reset
    op
    echo
    echo "range $range, code $point, vdd $supply"
    print @m.xdut.xcore.xloop.xm1.msky130_fd_pr__nfet_01v8[id] i(vout0) v(xdut.nb) v(xdut.pg) v(xdut.vcn) v(xdut.vcp) v(xdut.vcs) v(xdut.nbo) v(xdut.rb)
    foreach device $loopn $biasn $startn
      let margin = @m.xdut.{$device}.msky130_fd_pr__nfet_01v8[vds] - @m.xdut.{$device}.msky130_fd_pr__nfet_01v8[vdsat]
      let current = @m.xdut.{$device}.msky130_fd_pr__nfet_01v8[id]
      echo "margin $device $&margin id $&current"
    end
    foreach device $loopp $biasp
      let margin = @m.xdut.{$device}.msky130_fd_pr__pfet_01v8_lvt[vds] - @m.xdut.{$device}.msky130_fd_pr__pfet_01v8_lvt[vdsat]
      let current = @m.xdut.{$device}.msky130_fd_pr__pfet_01v8_lvt[id]
      echo "margin $device $&margin id $&current"
    end
    foreach device xsink0.xmba xsink0.xmca
      let margin = @m.xdut.{$device}.msky130_fd_pr__nfet_01v8[vds] - @m.xdut.{$device}.msky130_fd_pr__nfet_01v8[vdsat]
      echo "margin $device $&margin"
    end
  end
 end
end
.endc
.end
