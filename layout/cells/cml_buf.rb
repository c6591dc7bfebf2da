# cml_buf: one current switch of two unit tails, with a fill resistor for the two missing levels

Apex.define("cml_buf") do |cell|
  dev = Apex::Devices
  units = 2
  width = 18.24
  middle = width / 2
  r_width = 1.0 * units
  r_length = 1.12

  Apex.frame(cell, width)
  dev.ptap(cell, 1.0, 0.6, 2.0, 0.8)

  # switch pair
  pitch = dev.npn_width(units)
  span = dev::NPN_PITCH * (units - 1)
  left = middle - pitch + 3.35
  right = middle + 3.35
  q_a = dev.npn(cell, left, Apex::ROW_LEVEL1, units)
  q_an = dev.npn(cell, right, Apex::ROW_LEVEL1, units)

  # tail and degeneration
  tail_x = middle - span / 2
  q_tail = dev.npn(cell, tail_x, Apex::ROW_TAIL, units)
  r_tail = dev.rppd(cell, middle - r_width / 2, Apex::ROW_DEGENERATION, r_width, r_length)

  # loads over the collectors
  load_yn = dev.rppd(cell, q_a[:collector].cx - r_width / 2, Apex::ROW_LOAD, r_width, r_length)
  load_y = dev.rppd(cell, q_an[:collector].cx - r_width / 2, Apex::ROW_LOAD, r_width, r_length)

  # fill string, four load-sized segments in series in the level-2 and level-3 rows
  fill_pitch = r_length + 0.86 + 0.30
  fill = (0...4).map { |i| dev.rppd(cell, middle - r_width / 2, 13.2 + i * fill_pitch, r_width, r_length) }
  (0...3).each do |i|
    Apex.box(cell, :metal1, fill[i][:top].x1, fill[i][:top].y1, fill[i][:top].x2, fill[i + 1][:bottom].y2)
  end

  # degeneration to VEE, tail emitter to degeneration
  Apex.box(cell, :metal1, r_tail[:bottom].x1, Apex::RAIL - 0.1, r_tail[:bottom].x2, r_tail[:bottom].y2)
  strap = [middle - 0.8, middle + 0.8]
  Apex.box(cell, :metal2, strap[0], r_tail[:top].y1, strap[1], q_tail[:emitter].y2)
  [-0.615, -0.205, 0.205, 0.615].each { |dx| Apex.via1(cell, middle + dx, r_tail[:top].cy) }

  # tail base to the VCS track
  Apex.tail_to_vcs(cell, q_tail[:base])

  # tail collector up to the bottom of the fill string
  Apex.box(cell, :metal1, middle - 0.5, q_tail[:collector].y1, middle + 0.5, fill[0][:bottom].y2)

  # top of the fill string up to the common emitter
  join_y = Apex::ROW_LEVEL1 - 2.4
  Apex.box(cell, :metal1, middle - 0.5, fill[3][:top].y1, middle + 0.5, join_y + 0.3)
  [-0.25, 0.25].each { |dx| Apex.via1(cell, middle + dx, join_y) }
  Apex.box(cell, :metal2, middle - 0.5, join_y - 0.2, middle + 0.5, q_a[:emitter].y2)
  Apex.box(cell, :metal2, q_a[:emitter].x2, q_a[:emitter].y1, q_an[:emitter].x1, q_a[:emitter].y2)

  # collectors up to the loads, loads up to VCC
  [[q_a, load_yn], [q_an, load_y]].each do |q, load|
    c = q[:collector]
    Apex.box(cell, :metal1, c.cx - 0.5, c.y1, c.cx + 0.5, load[:bottom].y2)
    Apex.box(cell, :metal1, load[:top].x1, load[:top].y1, load[:top].x2, Apex::HEIGHT - Apex::RAIL + 0.1)
  end

  # inputs: bases out to risers beside the common emitter bridge
  riser_a = q_a[:base].x2 + 0.85
  riser_an = q_an[:base].x1 - 0.85
  bands = { "A" => [35.75, 36.95], "A_N" => [37.25, 38.20], "Y_N" => [38.50, 41.30], "Y" => [38.50, 41.30] }
  Apex.box(cell, :metal1, q_a[:base].x2 - 0.1, q_a[:base].y1, riser_a + 0.15, q_a[:base].y2)
  Apex.box(cell, :metal1, riser_an - 0.15, q_an[:base].y1, q_an[:base].x1 + 0.1, q_an[:base].y2)
  Apex.box(cell, :metal1, riser_a - 0.15, q_a[:base].y1, riser_a + 0.15, bands["A"][1])
  Apex.box(cell, :metal1, riser_an - 0.15, q_an[:base].y1, riser_an + 0.15, bands["A_N"][1])

  # Metal4 pins, each pair on neighbouring tracks, reached by cut columns in their own bands
  tracks = { "A" => 16, "A_N" => 17, "Y_N" => 20, "Y" => 21 }
  sources = { "A" => [riser_a, 1], "A_N" => [riser_an, 1], "Y_N" => [q_a[:collector].cx, 2], "Y" => [q_an[:collector].cx, 2] }
  tracks.each do |name, track|
    from_x, columns = sources[name]
    y1, y2 = bands[name]
    x = Apex.track_x(track)
    middle_y = Apex.stack_to_pin(cell, from_x, x, y1, y2, columns: columns)
    Apex.signal_pin(cell, name, track, label_y: middle_y)
  end
end
