# bias_vcs: VCS from a follower held by a delta-Vbe loop against a 3:9 ladder of unit resistors

Apex.define("bias_vcs") do |cell|
  dev = Apex::Devices
  width = 28.80
  r_unit = [1.0, 1.12]

  Apex.frame(cell, width)
  dev.ptap(cell, 25.0, 0.6, 2.0, 0.8)

  # follower, clamp diode, amplifier and delta-Vbe diode in one row
  y = Apex::ROW_TAIL
  q_follow = dev.npn(cell, 4.35, y, 1)
  q_clamp = dev.npn(cell, 11.05, y, 1)
  q_amp = dev.npn(cell, 17.75, y, 1)
  q_delta = dev.npn(cell, 24.45, y, 1)

  # unit resistors: ladder R15 (on VEE) to R4 (on VCS), then R3 under the delta diode
  # 1.82 um pitch keeps 0.42 um between the SalBlock frames (Sal.b)
  units = (0...13).map { |slot| dev.rppd(cell, 1.5 + 1.82 * slot, Apex::ROW_DEGENERATION, *r_unit) }
  ladder = units[0, 12]
  r_delta = units[12]
  link = lambda do |a, b, side|
    Apex.box(cell, :metal1, a[side].x1, a[side].y1, b[side].x2, a[side].y2)
  end
  (0...11).each { |i| link.call(ladder[i], ladder[i + 1], i.even? ? :top : :bottom) }
  [ladder[0], r_delta].each do |r|
    Apex.box(cell, :metal1, r[:bottom].x1, Apex::RAIL - 0.1, r[:bottom].x2, r[:bottom].y2)
  end

  # ladder top to the VCS track
  vcs_x = ladder[11][:bottom].cx
  Apex.via1(cell, vcs_x, ladder[11][:bottom].cy)
  Apex.box(cell, :metal2, vcs_x - 0.3, ladder[11][:bottom].y1, vcs_x + 0.3, 7.62)
  Apex.via(cell, :via2, nil, nil, vcs_x, 7.32)

  # follower emitter to the VCS track
  e = q_follow[:emitter]
  Apex.box(cell, :metal2, e.cx - 0.3, 7.02, e.cx + 0.3, e.y1 + 0.1)
  Apex.via(cell, :via2, nil, nil, e.cx, 7.32)

  # drive: follower base to the clamp diode
  Apex.box(cell, :metal1, q_follow[:base].x2 - 0.1, q_follow[:base].y1, q_clamp[:base].x1 + 0.1, q_follow[:base].y2)

  # both diodes tied base to collector on their right side
  [q_clamp, q_delta].each do |q|
    tie = q[:base].x2 + 0.33
    Apex.box(cell, :metal1, q[:base].x2 - 0.1, q[:base].y1, tie + 0.3, q[:base].y2)
    Apex.box(cell, :metal1, q[:collector].x2 - 0.1, q[:collector].y1, tie + 0.3, q[:collector].y2)
    Apex.box(cell, :metal1, tie, q[:base].y1, tie + 0.3, q[:collector].y2)
  end

  # sink: clamp emitter to amplifier collector
  sink_x = 15.6
  Apex.box(cell, :metal2, q_clamp[:emitter].x2 - 0.1, 8.0, sink_x + 0.15, 8.6)
  Apex.via1(cell, sink_x, 8.3)
  Apex.box(cell, :metal1, sink_x - 0.15, 8.0, sink_x + 0.15, q_amp[:collector].y2)
  Apex.box(cell, :metal1, sink_x - 0.15, q_amp[:collector].y1, q_amp[:collector].x1 + 0.1, q_amp[:collector].y2)

  # amplifier emitter to VEE
  Apex.box(cell, :metal2, q_amp[:emitter].cx - 0.5, Apex::RAIL - 0.1, q_amp[:emitter].cx + 0.5, q_amp[:emitter].y1 + 0.1)

  # sense: ladder tap between R7 and R6 up to the amplifier base, amplifier base to the delta diode
  tap = ladder[9][:top]
  riser = (ladder[8][:top].x2 + tap.x1) / 2
  Apex.box(cell, :metal1, riser - 0.15, tap.y1, riser + 0.15, q_amp[:base].y2)
  Apex.box(cell, :metal1, q_amp[:base].x2 - 0.1, q_amp[:base].y1, q_delta[:base].x1 + 0.1, q_amp[:base].y2)

  # delta: diode emitter to R3
  Apex.via1(cell, r_delta[:top].cx, r_delta[:top].cy)
  Apex.box(cell, :metal2, r_delta[:top].cx - 0.15, r_delta[:top].y1, q_delta[:emitter].cx + 0.25, r_delta[:top].y2)
  Apex.box(cell, :metal2, q_delta[:emitter].cx - 0.25, r_delta[:top].y1, q_delta[:emitter].cx + 0.25, q_delta[:emitter].y1 + 0.1)

  # follower collector resistor and drive feed, hanging from the VCC rail
  r_follow = dev.rppd(cell, q_follow[:collector].cx - 0.5, 36.5, 1.0, 9.0)
  r_drive = dev.rppd(cell, q_clamp[:collector].cx - 0.5, 35.0, 1.0, 10.5)
  [[q_follow, r_follow], [q_clamp, r_drive]].each do |q, r|
    Apex.box(cell, :metal1, r[:bottom].x1, q[:collector].y1, r[:bottom].x2, r[:bottom].y2)
    Apex.box(cell, :metal1, r[:top].x1, r[:top].y1, r[:top].x2, Apex::HEIGHT - Apex::RAIL + 0.1)
  end

  # VCS decoupling: top plate on the VEE tap, bottom plate down to the VCS track
  c_vcs = dev.cmim(cell, 1.0, 3.0, 15.0, 15.0)
  Apex.box(cell, :topmetal1, width / 2 - 1.0, 1.0, width / 2 + 1.0, c_vcs[:top].y1 + 0.1)
  Apex.via(cell, :via4, :metal4, :metal5, 8.0, 2.7)
  Apex.box(cell, :metal4, 7.85, 2.55, 8.15, 7.47)
  Apex.via(cell, :via3, nil, nil, 8.0, 7.32)

  # loop compensation: bottom plate on sense, top plate on drive
  c_loop = dev.cmim(cell, 17.8, 3.0, 10.0, 10.0)
  sense_x = 20.5
  Apex.via(cell, :via4, :metal4, :metal5, sense_x, 2.7)
  Apex.box(cell, :metal4, sense_x - 0.15, 2.55, sense_x + 0.15, 6.05)
  Apex.via(cell, :via3, :metal3, nil, sense_x, 5.9, pad: 0.40)
  Apex.via(cell, :via2, :metal2, nil, sense_x, 5.9, pad: 0.40)
  Apex.box(cell, :metal2, sense_x - 0.15, 5.75, sense_x + 0.15, 7.47)
  Apex.via1(cell, sense_x, 7.32)

  drive_x = 20.0
  drive_y = 15.8
  Apex.box(cell, :topmetal1, drive_x - 1.0, c_loop[:top].y2 - 0.1, drive_x + 1.0, drive_y + 0.7)
  Apex.box(cell, :topvia1, drive_x - Apex::TOPVIA1 / 2, drive_y - Apex::TOPVIA1 / 2, drive_x + Apex::TOPVIA1 / 2, drive_y + Apex::TOPVIA1 / 2)
  Apex.via(cell, :via4, :metal4, :metal5, drive_x, drive_y, pad: 0.80)
  Apex.via(cell, :via3, :metal3, nil, drive_x, drive_y, pad: 0.40)
  Apex.via(cell, :via2, :metal2, nil, drive_x, drive_y, pad: 0.40)
  drive_column = q_clamp[:collector].cx
  Apex.box(cell, :metal2, drive_column, drive_y - 0.15, drive_x, drive_y + 0.15)
  Apex.via1(cell, drive_column, drive_y)
end
