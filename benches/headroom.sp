mamut-rx headroom at rest and at full scale in each range
.include circuits/rx_core.sp
.include circuits/rx_channel.sp
.include benches/fixture.sp
vrange range_src 0 {vdd}
rrange range_src range 1k
xdut vdd 0 y z range vref ibias rx_channel
isens y 0 dc 0

.control
set num_threads=1
save y z xdut.xcore.m xdut.x xdut.ao xdut.fa
save @m.xdut.xcore.xinput.xtail.msky130_fd_pr__pfet_01v8_lvt[vds] @m.xdut.xcore.xinput.xtail.msky130_fd_pr__pfet_01v8_lvt[vdsat]
save @m.xdut.xcore.xinput.xin_y.msky130_fd_pr__pfet_01v8_lvt[vds] @m.xdut.xcore.xinput.xin_y.msky130_fd_pr__pfet_01v8_lvt[vdsat]
save @m.xdut.xcore.xinput.xin_ref.msky130_fd_pr__pfet_01v8_lvt[vds] @m.xdut.xcore.xinput.xin_ref.msky130_fd_pr__pfet_01v8_lvt[vdsat]
save @m.xdut.xcore.xmirror.xmir_in.msky130_fd_pr__pfet_01v8_lvt[vds] @m.xdut.xcore.xmirror.xmir_in.msky130_fd_pr__pfet_01v8_lvt[vdsat]
save @m.xdut.xcore.xmirror.xmir_out.msky130_fd_pr__pfet_01v8_lvt[vds] @m.xdut.xcore.xmirror.xmir_out.msky130_fd_pr__pfet_01v8_lvt[vdsat]
save @m.xdut.xcore.xmirror.xcas_in.msky130_fd_pr__pfet_01v8_lvt[vds] @m.xdut.xcore.xmirror.xcas_in.msky130_fd_pr__pfet_01v8_lvt[vdsat]
save @m.xdut.xcore.xmirror.xcas_out.msky130_fd_pr__pfet_01v8_lvt[vds] @m.xdut.xcore.xmirror.xcas_out.msky130_fd_pr__pfet_01v8_lvt[vdsat]
save @m.xdut.xcore.xfollower.xtop.msky130_fd_pr__pfet_01v8_lvt[vds] @m.xdut.xcore.xfollower.xtop.msky130_fd_pr__pfet_01v8_lvt[vdsat]
save @m.xdut.xcore.xfollower.xin.msky130_fd_pr__pfet_01v8_lvt[vds] @m.xdut.xcore.xfollower.xin.msky130_fd_pr__pfet_01v8_lvt[vdsat]
save @m.xdut.xcore.xinput.xload_y.msky130_fd_pr__nfet_01v8_lvt[vds] @m.xdut.xcore.xinput.xload_y.msky130_fd_pr__nfet_01v8_lvt[vdsat]
save @m.xdut.xcore.xinput.xload_ref.msky130_fd_pr__nfet_01v8_lvt[vds] @m.xdut.xcore.xinput.xload_ref.msky130_fd_pr__nfet_01v8_lvt[vdsat]
save @m.xdut.xcore.xfollower.xshunt.msky130_fd_pr__nfet_01v8_lvt[vds] @m.xdut.xcore.xfollower.xshunt.msky130_fd_pr__nfet_01v8_lvt[vdsat]
save @m.xdut.xcore.xrange.xmsn.msky130_fd_pr__nfet_01v8_lvt[vds] @m.xdut.xcore.xrange.xmsn.msky130_fd_pr__nfet_01v8_lvt[vdsat]
save @m.xdut.xcore.xmirror.xsink_y.msky130_fd_pr__nfet_01v8[vds] @m.xdut.xcore.xmirror.xsink_y.msky130_fd_pr__nfet_01v8[vdsat]
save @m.xdut.xcore.xmirror.xsink_x.msky130_fd_pr__nfet_01v8[vds] @m.xdut.xcore.xmirror.xsink_x.msky130_fd_pr__nfet_01v8[vdsat]
save @m.xdut.xcore.xmirror.xcsc_y.msky130_fd_pr__nfet_01v8[vds] @m.xdut.xcore.xmirror.xcsc_y.msky130_fd_pr__nfet_01v8[vdsat]
save @m.xdut.xcore.xmirror.xcsc_x.msky130_fd_pr__nfet_01v8[vds] @m.xdut.xcore.xmirror.xcsc_x.msky130_fd_pr__nfet_01v8[vdsat]
save @m.xdut.xcore.xfollower.xsink.msky130_fd_pr__nfet_01v8[vds] @m.xdut.xcore.xfollower.xsink.msky130_fd_pr__nfet_01v8[vdsat]
save @m.xdut.xcore.xinput.xshunt.msky130_fd_pr__nfet_03v3_nvt[vds] @m.xdut.xcore.xinput.xshunt.msky130_fd_pr__nfet_03v3_nvt[vdsat]

* two-point sweeps, rest and full scale, so each state starts from the last
dc isens 0 60u 60u
alter vrange dc = 0
dc isens 0 300u 300u

foreach sweep 1 2
  setplot dc$sweep
  if $sweep = 1
    set rest = h0
    set full = h60
  else
    set rest = l0
    set full = l300
  end

  * node levels
  let node = v(y)
  let value = node[0]
echo "node_y_$rest = $&value"
  let value = node[1]
echo "node_y_$full = $&value"
  let node = v(xdut.xcore.m)
  let value = node[0]
echo "node_m_$rest = $&value"
  let value = node[1]
echo "node_m_$full = $&value"
  let node = v(xdut.x)
  let value = node[0]
echo "node_x_$rest = $&value"
  let value = node[1]
echo "node_x_$full = $&value"
  let node = v(z)
  let value = node[0]
echo "node_z_$rest = $&value"
  let value = node[1]
echo "node_z_$full = $&value"
  let node = v(xdut.ao)
  let value = node[0]
echo "node_ao_$rest = $&value"
  let value = node[1]
echo "node_ao_$full = $&value"

  * VDS over VDSAT
  let margin = abs(@m.xdut.xcore.xinput.xtail.msky130_fd_pr__pfet_01v8_lvt[vds]) - abs(@m.xdut.xcore.xinput.xtail.msky130_fd_pr__pfet_01v8_lvt[vdsat])
  let value = margin[0]
  echo "margin_input_tail_$rest = $&value"
  let value = margin[1]
  echo "margin_input_tail_$full = $&value"
  let margin = abs(@m.xdut.xcore.xinput.xin_y.msky130_fd_pr__pfet_01v8_lvt[vds]) - abs(@m.xdut.xcore.xinput.xin_y.msky130_fd_pr__pfet_01v8_lvt[vdsat])
  let value = margin[0]
  echo "margin_input_in_y_$rest = $&value"
  let value = margin[1]
  echo "margin_input_in_y_$full = $&value"
  let margin = abs(@m.xdut.xcore.xinput.xin_ref.msky130_fd_pr__pfet_01v8_lvt[vds]) - abs(@m.xdut.xcore.xinput.xin_ref.msky130_fd_pr__pfet_01v8_lvt[vdsat])
  let value = margin[0]
  echo "margin_input_in_ref_$rest = $&value"
  let value = margin[1]
  echo "margin_input_in_ref_$full = $&value"
  let margin = abs(@m.xdut.xcore.xmirror.xmir_in.msky130_fd_pr__pfet_01v8_lvt[vds]) - abs(@m.xdut.xcore.xmirror.xmir_in.msky130_fd_pr__pfet_01v8_lvt[vdsat])
  let value = margin[0]
  echo "margin_mirror_mir_in_$rest = $&value"
  let value = margin[1]
  echo "margin_mirror_mir_in_$full = $&value"
  let margin = abs(@m.xdut.xcore.xmirror.xmir_out.msky130_fd_pr__pfet_01v8_lvt[vds]) - abs(@m.xdut.xcore.xmirror.xmir_out.msky130_fd_pr__pfet_01v8_lvt[vdsat])
  let value = margin[0]
  echo "margin_mirror_mir_out_$rest = $&value"
  let value = margin[1]
  echo "margin_mirror_mir_out_$full = $&value"
  let margin = abs(@m.xdut.xcore.xmirror.xcas_in.msky130_fd_pr__pfet_01v8_lvt[vds]) - abs(@m.xdut.xcore.xmirror.xcas_in.msky130_fd_pr__pfet_01v8_lvt[vdsat])
  let value = margin[0]
  echo "margin_mirror_cas_in_$rest = $&value"
  let value = margin[1]
  echo "margin_mirror_cas_in_$full = $&value"
  let margin = abs(@m.xdut.xcore.xmirror.xcas_out.msky130_fd_pr__pfet_01v8_lvt[vds]) - abs(@m.xdut.xcore.xmirror.xcas_out.msky130_fd_pr__pfet_01v8_lvt[vdsat])
  let value = margin[0]
  echo "margin_mirror_cas_out_$rest = $&value"
  let value = margin[1]
  echo "margin_mirror_cas_out_$full = $&value"
  let margin = abs(@m.xdut.xcore.xfollower.xtop.msky130_fd_pr__pfet_01v8_lvt[vds]) - abs(@m.xdut.xcore.xfollower.xtop.msky130_fd_pr__pfet_01v8_lvt[vdsat])
  let value = margin[0]
  echo "margin_follower_top_$rest = $&value"
  let value = margin[1]
  echo "margin_follower_top_$full = $&value"
  let margin = abs(@m.xdut.xcore.xfollower.xin.msky130_fd_pr__pfet_01v8_lvt[vds]) - abs(@m.xdut.xcore.xfollower.xin.msky130_fd_pr__pfet_01v8_lvt[vdsat])
  let value = margin[0]
  echo "margin_follower_in_$rest = $&value"
  let value = margin[1]
  echo "margin_follower_in_$full = $&value"
  let margin = abs(@m.xdut.xcore.xinput.xload_y.msky130_fd_pr__nfet_01v8_lvt[vds]) - abs(@m.xdut.xcore.xinput.xload_y.msky130_fd_pr__nfet_01v8_lvt[vdsat])
  let value = margin[0]
  echo "margin_input_load_y_$rest = $&value"
  let value = margin[1]
  echo "margin_input_load_y_$full = $&value"
  let margin = abs(@m.xdut.xcore.xinput.xload_ref.msky130_fd_pr__nfet_01v8_lvt[vds]) - abs(@m.xdut.xcore.xinput.xload_ref.msky130_fd_pr__nfet_01v8_lvt[vdsat])
  let value = margin[0]
  echo "margin_input_load_ref_$rest = $&value"
  let value = margin[1]
  echo "margin_input_load_ref_$full = $&value"
  let margin = abs(@m.xdut.xcore.xfollower.xshunt.msky130_fd_pr__nfet_01v8_lvt[vds]) - abs(@m.xdut.xcore.xfollower.xshunt.msky130_fd_pr__nfet_01v8_lvt[vdsat])
  let value = margin[0]
  echo "margin_follower_shunt_$rest = $&value"
  let value = margin[1]
  echo "margin_follower_shunt_$full = $&value"
  let margin = abs(@m.xdut.xcore.xrange.xmsn.msky130_fd_pr__nfet_01v8_lvt[vds]) - abs(@m.xdut.xcore.xrange.xmsn.msky130_fd_pr__nfet_01v8_lvt[vdsat])
  let value = margin[0]
  echo "margin_range_msn_$rest = $&value"
  let value = margin[1]
  echo "margin_range_msn_$full = $&value"
  let margin = abs(@m.xdut.xcore.xmirror.xsink_y.msky130_fd_pr__nfet_01v8[vds]) - abs(@m.xdut.xcore.xmirror.xsink_y.msky130_fd_pr__nfet_01v8[vdsat])
  let value = margin[0]
  echo "margin_mirror_sink_y_$rest = $&value"
  let value = margin[1]
  echo "margin_mirror_sink_y_$full = $&value"
  let margin = abs(@m.xdut.xcore.xmirror.xsink_x.msky130_fd_pr__nfet_01v8[vds]) - abs(@m.xdut.xcore.xmirror.xsink_x.msky130_fd_pr__nfet_01v8[vdsat])
  let value = margin[0]
  echo "margin_mirror_sink_x_$rest = $&value"
  let value = margin[1]
  echo "margin_mirror_sink_x_$full = $&value"
  let margin = abs(@m.xdut.xcore.xmirror.xcsc_y.msky130_fd_pr__nfet_01v8[vds]) - abs(@m.xdut.xcore.xmirror.xcsc_y.msky130_fd_pr__nfet_01v8[vdsat])
  let value = margin[0]
  echo "margin_mirror_csc_y_$rest = $&value"
  let value = margin[1]
  echo "margin_mirror_csc_y_$full = $&value"
  let margin = abs(@m.xdut.xcore.xmirror.xcsc_x.msky130_fd_pr__nfet_01v8[vds]) - abs(@m.xdut.xcore.xmirror.xcsc_x.msky130_fd_pr__nfet_01v8[vdsat])
  let value = margin[0]
  echo "margin_mirror_csc_x_$rest = $&value"
  let value = margin[1]
  echo "margin_mirror_csc_x_$full = $&value"
  let margin = abs(@m.xdut.xcore.xfollower.xsink.msky130_fd_pr__nfet_01v8[vds]) - abs(@m.xdut.xcore.xfollower.xsink.msky130_fd_pr__nfet_01v8[vdsat])
  let value = margin[0]
  echo "margin_follower_sink_$rest = $&value"
  let value = margin[1]
  echo "margin_follower_sink_$full = $&value"
  let margin = abs(@m.xdut.xcore.xinput.xshunt.msky130_fd_pr__nfet_03v3_nvt[vds]) - abs(@m.xdut.xcore.xinput.xshunt.msky130_fd_pr__nfet_03v3_nvt[vdsat])
  let value = margin[0]
  echo "margin_input_shunt_$rest = $&value"
  let value = margin[1]
  echo "margin_input_shunt_$full = $&value"
end
.endc
.end
