# ecl_nor4: four single-ended inputs against a reference on VBB, one unit tail, fill of 3.5 Runit

Apex.define("ecl_nor4") do |cell|
  dev = Apex::Devices
  width = 40.32
  r_length = 1.12

  Apex.frame(cell, width)
  dev.ptap(cell, 1.0, 0.6, 2.0, 0.8)

  # inputs A to D, then the Nx = 4 reference, frames abutted
  x = 0.57 + 3.35
  inputs = (0...4).map do |i|
    dev.npn(cell, x + dev.npn_width(1) * i, Apex::ROW_LEVEL1, 1)
  end
  reference_x = x + dev.npn_width(1) * 4
  reference = dev.npn(cell, reference_x, Apex::ROW_LEVEL1, 4)

  # tail, degeneration and fill under the boundary of C and D
  column = x + dev.npn_width(1) * 2.5
  q_tail = dev.npn(cell, column, Apex::ROW_TAIL, 1)
  r_tail = dev.rppd(cell, column - 0.5, Apex::ROW_DEGENERATION, 1.0, r_length)

  # fill from the tail collector up: half a unit (w = 2 um), then three units
  fill_pitch = r_length + 0.86 + 0.30
  fill = [2.0, 1.0, 1.0, 1.0].each_with_index.map do |w, i|
    dev.rppd(cell, column - w / 2, 13.2 + i * fill_pitch, w, r_length)
  end
  (0...3).each do |i|
    upper = fill[i + 1][:bottom]
    Apex.box(cell, :metal1, upper.x1, fill[i][:top].y1, upper.x2, upper.y2)
  end

  # loads: Y over D, Y_N over the left end of the reference
  load_y = dev.rppd(cell, inputs[3][:collector].cx - 0.5, Apex::ROW_LOAD, 1.0, r_length)
  load_yn = dev.rppd(cell, reference_x - 0.5, Apex::ROW_LOAD, 1.0, r_length)

  # degeneration to VEE; tail emitter to the degeneration through a pad of four cuts
  Apex.box(cell, :metal1, r_tail[:bottom].x1, Apex::RAIL - 0.1, r_tail[:bottom].x2, r_tail[:bottom].y2)
  top = r_tail[:top]
  Apex.box(cell, :metal1, top.x1, top.y1, top.x2, 5.05)
  [-0.205, 0.205].product([4.45, 4.86]).each do |dx, y|
    Apex.box(cell, :via1, column + dx - 0.095, y - 0.095, column + dx + 0.095, y + 0.095)
  end
  Apex.box(cell, :metal2, column - 0.5, top.y1, column + 0.5, q_tail[:emitter].y2)

  # tail base to the VCS track
  Apex.tail_to_vcs(cell, q_tail[:base])

  # tail collector to the bottom of the fill
  Apex.box(cell, :metal1, column - 0.5, q_tail[:collector].y1, column + 0.5, fill[0][:bottom].y2)

  # top of the fill up to the common emitter, which joins every emitter on Metal2
  join_y = Apex::ROW_LEVEL1 - 2.4
  Apex.box(cell, :metal1, column - 0.5, fill[3][:top].y1, column + 0.5, join_y + 0.3)
  [-0.25, 0.25].each { |dx| Apex.via1(cell, column + dx, join_y) }
  Apex.box(cell, :metal2, column - 0.5, join_y - 0.2, column + 0.5, inputs[0][:emitter].y2)
  Apex.box(cell, :metal2, inputs[0][:emitter].x2, inputs[0][:emitter].y1, reference[:emitter].x1, inputs[0][:emitter].y2)

  # reference base to the VBB track on its right
  base = reference[:base]
  Apex.box(cell, :metal1, base.x2 - 0.1, base.y1, base.x2 + 0.60, base.y2)
  vbb_x = base.x2 + 0.38
  Apex.via1(cell, vbb_x, base.cy)
  Apex.box(cell, :metal2, vbb_x - 0.145, base.cy - 0.30, vbb_x + 0.145, base.cy + 0.30)
  Apex.box(cell, :via2, vbb_x - 0.095, base.cy - 0.095, vbb_x + 0.095, base.cy + 0.095)

  # collectors up to the loads: D straight up to the Y load, A to C on a Metal2 bar
  [[inputs[3], load_y], [reference, load_yn]].each do |q, load|
    strap_x = load[:bottom].cx
    Apex.box(cell, :metal1, strap_x - 0.5, q[:collector].y1, strap_x + 0.5, load[:bottom].y2)
    Apex.box(cell, :metal1, load[:top].x1, load[:top].y1, load[:top].x2, Apex::HEIGHT - Apex::RAIL + 0.1)
  end
  bar = [33.10, 33.90]
  inputs.each do |q|
    c = q[:collector]
    Apex.box(cell, :metal1, c.cx - 0.5, c.y1, c.cx + 0.5, bar[1] + 0.05)
    [-0.205, 0.205].each { |dx| Apex.via1(cell, c.cx + dx, (bar[0] + bar[1]) / 2) }
  end
  Apex.box(cell, :metal2, inputs[0][:collector].cx - 0.5, bar[0], inputs[3][:collector].cx + 0.5, bar[1])

  # inputs: bases out to risers on their right, up to the input band
  band_in = [35.75, 36.95]
  risers = inputs.map do |q|
    riser = q[:base].x2 + 0.85
    Apex.box(cell, :metal1, q[:base].x2 - 0.1, q[:base].y1, riser + 0.15, q[:base].y2)
    Apex.box(cell, :metal1, riser - 0.15, q[:base].y1, riser + 0.15, band_in[1])
    riser
  end

  # Metal4 pins; Y and Y_N on neighbouring tracks between D and the reference
  band_out = [38.50, 41.30]
  pins = [
    ["A", 12, risers[0], 1, band_in],
    ["B", 26, risers[1], 1, band_in],
    ["C", 40, risers[2], 1, band_in],
    ["D", 54, risers[3], 1, band_in],
    ["Y", 57, load_y[:bottom].cx, 2, band_out],
    ["Y_N", 58, load_yn[:bottom].cx, 2, band_out]
  ]
  pins.each do |name, track, from_x, columns, band|
    middle_y = Apex.stack_to_pin(cell, from_x, Apex.track_x(track), band[0], band[1], columns: columns)
    Apex.signal_pin(cell, name, track, label_y: middle_y)
  end
end
