# cml_and2: A on level 1, B on level 2 through followers, B_N's current returned to Y through a cascode

Apex.define("cml_and2") do |cell|
  dev = Apex::Devices
  width = 27.36
  margin = 0.28
  column = (0...4).map { |i| margin + 3.35 + dev.npn_width(1) * i }
  unit = [1.0, 1.12]
  pull_down = [0.5, 7.5]
  # stacked resistors: bodies one length plus both heads and a gap apart
  gap = 0.86 + 0.30

  Apex.frame(cell, width)
  dev.ptap(cell, 1.0, 0.6, 2.0, 0.8)

  via1_pair = lambda do |x, y|
    [-0.205, 0.205].each { |dx| Apex.via1(cell, x + dx, y) }
  end

  # level 1: A pair and the cascode, level 2: B pair between its followers
  q_a = dev.npn(cell, column[0], Apex::ROW_LEVEL1, 1)
  q_an = dev.npn(cell, column[1], Apex::ROW_LEVEL1, 1)
  q_cascode = dev.npn(cell, column[2], Apex::ROW_LEVEL1, 1)
  q_follow_b = dev.npn(cell, column[0], Apex::ROW_LEVEL2, 1)
  q_b = dev.npn(cell, column[1], Apex::ROW_LEVEL2, 1)
  q_bn = dev.npn(cell, column[2], Apex::ROW_LEVEL2, 1)
  q_follow_bn = dev.npn(cell, column[3], Apex::ROW_LEVEL2, 1)

  # tail, degeneration and fill on the middle line, under the B pair's common emitter
  middle = (column[1] + column[2]) / 2
  _q_tail, fill = Apex.unit_tail(cell, middle)

  # loads: Y_N over the A device, Y over the A_N device
  load_yn = dev.rppd(cell, column[0] - unit[0] / 2, Apex::ROW_LOAD, *unit)
  load_y = dev.rppd(cell, column[1] - unit[0] / 2, Apex::ROW_LOAD, *unit)

  # follower pull-downs, two segments each under their followers
  pull_downs = [q_follow_b, q_follow_bn].map do |q|
    x = q[:emitter].cx - pull_down[0] / 2
    (0...2).map { |i| dev.rppd(cell, x, Apex::ROW_DEGENERATION + i * (pull_down[1] + gap), *pull_down) }
  end

  # fill up to the B pair's common emitter
  join_y = Apex::ROW_LEVEL2 - 2.4
  Apex.box(cell, :metal1, middle - 0.5, fill[2][:top].y1, middle + 0.5, join_y + 0.3)
  via1_pair.call(middle, join_y)
  Apex.box(cell, :metal2, middle - 0.5, join_y - 0.2, middle + 0.5, q_b[:emitter].y2)
  Apex.box(cell, :metal2, q_b[:emitter].x2, q_b[:emitter].y1, q_bn[:emitter].x1, q_b[:emitter].y2)

  # B collector to the A pair's common emitter, B_N collector to the cascode emitter
  Apex.box(cell, :metal2, q_a[:emitter].x2, q_a[:emitter].y1, q_an[:emitter].x1, q_a[:emitter].y2)
  join_y = Apex::ROW_LEVEL1 - 2.4
  [[q_b, q_an], [q_bn, q_cascode]].each do |lower, upper|
    x = lower[:collector].cx
    Apex.box(cell, :metal1, x - 0.5, lower[:collector].y1, x + 0.5, join_y + 0.3)
    via1_pair.call(x, join_y)
    Apex.box(cell, :metal2, x - 0.5, join_y - 0.2, x + 0.5, upper[:emitter].y1 + 0.1)
  end

  # follower emitters: pull-down below, switch base beside
  [[q_follow_b, q_b, pull_downs[0], 1], [q_follow_bn, q_bn, pull_downs[1], -1]].each do |follower, switch, chain, side|
    e = follower[:emitter]
    Apex.box(cell, :metal1, chain[0][:top].x1, chain[0][:top].y1, chain[0][:top].x2, chain[1][:bottom].y2)
    Apex.box(cell, :metal1, chain[0][:bottom].x1, Apex::RAIL - 0.1, chain[0][:bottom].x2, chain[0][:bottom].y2)
    top = chain[1][:top]
    tap_y = Apex::ROW_LEVEL2 - 2.7
    Apex.box(cell, :metal1, top.x1, top.y1, top.x2, tap_y + 0.15)
    Apex.via1(cell, e.cx, tap_y)
    Apex.box(cell, :metal2, e.cx - 0.25, tap_y - 0.15, e.cx + 0.25, e.y1 + 0.1)

    b = switch[:base]
    drop = side > 0 ? b.x1 - 1.3 : b.x2 + 1.3
    bridge_y = e.y1 + 0.3
    near, far = side > 0 ? [e.x2 - 0.1, drop + 0.15] : [drop - 0.15, e.x1 + 0.1]
    Apex.box(cell, :metal2, near, bridge_y - 0.25, far, bridge_y + 0.25)
    Apex.via1(cell, drop, bridge_y)
    Apex.box(cell, :metal1, drop - 0.15, b.y1, drop + 0.15, bridge_y + 0.15)
    Apex.box(cell, :metal1, [drop - 0.15, b.x1].min, b.y1, [drop + 0.15, b.x2].max, b.y2)
  end

  # follower collectors and the cascode base up to VCC
  vcc_y = Apex::HEIGHT - Apex::RAIL + 0.1
  c = q_follow_b[:collector]
  strap_b = c.x1 - 1.0
  Apex.box(cell, :metal1, strap_b - 0.25, c.y1, c.x1 + 0.1, c.y2)
  Apex.box(cell, :metal1, strap_b - 0.25, c.y1, strap_b + 0.25, vcc_y)
  c = q_follow_bn[:collector]
  Apex.box(cell, :metal1, c.cx - 0.5, c.y1, c.cx + 0.5, vcc_y)
  b = q_cascode[:base]
  strap_k = b.x2 + 1.1
  Apex.box(cell, :metal1, b.x2 - 0.1, b.y1, strap_k + 0.25, b.y2)
  Apex.box(cell, :metal1, strap_k - 0.25, b.y1, strap_k + 0.25, vcc_y)

  # Y: A_N and cascode collectors joined, then both loads up from their collectors
  Apex.box(cell, :metal1, q_an[:collector].x1, q_an[:collector].y1, q_cascode[:collector].x2, q_an[:collector].y2 + 0.2)
  [[q_a, load_yn], [q_an, load_y]].each do |q, load|
    c = q[:collector]
    Apex.box(cell, :metal1, c.cx - 0.5, c.y1, c.cx + 0.5, load[:bottom].y2)
    Apex.box(cell, :metal1, load[:top].x1, load[:top].y1, load[:top].x2, vcc_y)
  end

  # input risers: A and A_N beside the common emitter bridge, B at the left edge, B_N at the right
  bands = { "A" => [35.75, 36.95], "A_N" => [35.75, 36.95], "B" => [37.25, 38.20], "B_N" => [37.25, 38.20],
            "Y_N" => [38.50, 41.30], "Y" => [38.50, 41.30] }
  riser = {
    "A" => q_a[:base].x2 + 0.85,
    "A_N" => q_an[:base].x1 - 0.85,
    "B" => margin + 0.32,
    "B_N" => width - margin - 0.52
  }
  Apex.base_risers(cell, riser, { "A" => q_a, "A_N" => q_an, "B" => q_follow_b, "B_N" => q_follow_bn }, bands)

  # Metal4 pins, each pair on neighbouring tracks, reached by cut columns in their bands
  tracks = { "B" => 27, "B_N" => 28, "A" => 12, "A_N" => 13, "Y_N" => 15, "Y" => 16 }
  sources = riser.transform_values { |x| [x, 1] }
  sources["Y_N"] = [q_a[:collector].cx, 2]
  sources["Y"] = [q_an[:collector].cx, 2]
  Apex.pins_from(cell, tracks, sources, bands)
end
