# cml_dff: master and slave latches on two unit tails each, clocked on level 2 through two followers

Apex.define("cml_dff") do |cell|
  dev = Apex::Devices
  width = 54.24
  margin = 0.32
  column = (0...8).map { |i| margin + 3.35 + dev.npn_width(1) * i }
  load_size = [2.0, 1.12]
  pull_down = [1.0, 3.75]
  # stacked resistors: bodies one length plus both heads and a gap apart
  gap = 0.86 + 0.30
  vcc_y = Apex::HEIGHT - Apex::RAIL + 0.1

  Apex.frame(cell, width)
  dev.ptap(cell, 1.0, 0.6, 2.0, 0.8)

  via1_pair = lambda do |x, y|
    [-0.205, 0.205].each { |dx| Apex.via1(cell, x + dx, y) }
  end

  # level 1: master hold and track pairs, then slave track and hold pairs
  q8, q7, q5, q6, q13, q12, q14, q15 = column.map { |x| dev.npn(cell, x, Apex::ROW_LEVEL1, 1) }

  # level 2: each latch's clock pair under its inner columns, the followers between the latches
  q4 = dev.npn(cell, column[1], Apex::ROW_LEVEL2, 1)
  q3 = dev.npn(cell, column[2], Apex::ROW_LEVEL2, 1)
  q2 = dev.npn(cell, column[3], Apex::ROW_LEVEL2, 1)
  q1 = dev.npn(cell, column[4], Apex::ROW_LEVEL2, 1)
  q10 = dev.npn(cell, column[5], Apex::ROW_LEVEL2, 1)
  q11 = dev.npn(cell, column[6], Apex::ROW_LEVEL2, 1)

  # clock lines under the level-2 bases: CKN2 on Metal2, CK2 on Metal1 above it
  ckn2_line = [19.60, 19.90]
  ck2_line = [21.35, 21.65]
  common_join_y = 20.55

  # latch core: tail, degeneration and fill on the middle line, clock pair, both level-1 pairs
  latch = lambda do |first, clock_pair, pairs|
    middle = (column[first + 1] + column[first + 2]) / 2
    _q_tail, fill = Apex.tail(cell, middle, 2)

    # fill up to the clock pair's common emitter
    Apex.box(cell, :metal1, middle - 0.5, fill[2][:top].y1, middle + 0.5, common_join_y + 0.3)
    via1_pair.call(middle, common_join_y)
    left, right = clock_pair
    Apex.box(cell, :metal2, middle - 0.5, common_join_y - 0.2, middle + 0.5, left[:emitter].y2)
    Apex.box(cell, :metal2, left[:emitter].x2, left[:emitter].y1, right[:emitter].x1, left[:emitter].y2)

    # level-1 common emitters, each fed by the clock device under its inner column; the bridge
    # is narrow because base risers cross it
    join_y = Apex::ROW_LEVEL1 - 2.4
    pairs.zip(clock_pair).each do |(outer, inner), lower|
      a, b = [outer, inner].sort_by { |q| q[:emitter].x1 }
      y = Apex::ROW_LEVEL1
      Apex.box(cell, :metal2, a[:emitter].x2, y - 0.3, b[:emitter].x1, y + 0.3)
      x = lower[:collector].cx
      Apex.box(cell, :metal1, x - 0.5, lower[:collector].y1, x + 0.5, join_y + 0.3)
      via1_pair.call(x, join_y)
      Apex.box(cell, :metal2, x - 0.5, join_y - 0.2, x + 0.5, inner[:emitter].y1 + 0.1)
    end
  end

  latch.call(0, [q4, q3], [[q8, q7], [q6, q5]])
  latch.call(4, [q10, q11], [[q13, q12], [q15, q14]])

  # follower pull-downs, two segments each under their followers, top head just below the clock lines
  pull_downs = [q2, q1].map do |q|
    x = q[:emitter].cx - pull_down[0] / 2
    chain = (0...2).map { |i| dev.rppd(cell, x, 15.0 - (1 - i) * (pull_down[1] + gap), *pull_down) }
    Apex.box(cell, :metal1, chain[0][:top].x1, chain[0][:top].y1, chain[0][:top].x2, chain[1][:bottom].y2)
    Apex.box(cell, :metal1, chain[0][:bottom].x1, Apex::RAIL - 0.1, chain[0][:bottom].x2, chain[0][:bottom].y2)
    chain[1][:top]
  end

  # CKN2: follower emitter and pull-down onto the Metal2 line, line up to Q11's base on its right
  e = q2[:emitter]
  Apex.box(cell, :metal2, e.cx - 0.25, ckn2_line[0], e.cx + 0.25, e.y1 + 0.1)
  top = pull_downs[0]
  Apex.box(cell, :metal1, top.x1, top.y1, top.x2, ckn2_line[1] - 0.05)
  Apex.via1(cell, e.cx, (ckn2_line[0] + ckn2_line[1]) / 2)
  b = q11[:base]
  tap = b.x2 + 0.50
  Apex.box(cell, :metal2, e.cx - 0.25, ckn2_line[0], tap + 0.15, ckn2_line[1])
  Apex.box(cell, :metal2, tap - 0.15, ckn2_line[0], tap + 0.15, b.cy + 0.145)
  Apex.via1(cell, tap, b.cy)
  Apex.box(cell, :metal1, b.x2 - 0.1, b.y1, tap + 0.15, b.y2)

  # CK2: follower emitter and pull-down onto the Metal1 line, line up into Q4's base
  e = q1[:emitter]
  ck2_middle = (ck2_line[0] + ck2_line[1]) / 2
  Apex.box(cell, :metal2, e.cx - 0.25, ck2_middle - 0.15, e.cx + 0.25, e.y1 + 0.1)
  Apex.via1(cell, e.cx, ck2_middle)
  top = pull_downs[1]
  Apex.box(cell, :metal1, top.x1, top.y1, top.x2, ck2_line[0] + 0.05)
  x = q4[:base].cx
  Apex.box(cell, :metal1, x - 0.5, ck2_line[0], e.cx + 0.25, ck2_line[1])
  Apex.box(cell, :metal1, x - 0.5, ck2_line[0], x + 0.5, q4[:base].y2)

  # each follower also drives the clock device beside it: emitter bridge, drop to the base
  [[q1, q10, 1], [q2, q3, -1]].each do |follower, switch, side|
    e = follower[:emitter]
    b = switch[:base]
    drop = side > 0 ? b.x1 - 1.3 : b.x2 + 1.3
    bridge_y = e.y1 + 0.3
    near, far = side > 0 ? [e.x2 - 0.1, drop + 0.15] : [drop - 0.15, e.x1 + 0.1]
    Apex.box(cell, :metal2, near, bridge_y - 0.25, far, bridge_y + 0.25)
    Apex.via1(cell, drop, bridge_y)
    Apex.box(cell, :metal1, drop - 0.15, b.y1, drop + 0.15, bridge_y + 0.15)
    Apex.box(cell, :metal1, [drop - 0.15, b.x1].min, b.y1, [drop + 0.15, b.x2].max, b.y2)
  end

  # follower collectors to VCC on straps outside the level-1 bases
  c = q2[:collector]
  strap = c.x2 + 0.65
  Apex.box(cell, :metal1, c.x2 - 0.1, c.y1, strap + 0.25, c.y2)
  Apex.box(cell, :metal1, strap - 0.25, c.y1, strap + 0.25, vcc_y)
  c = q1[:collector]
  strap = c.x2 + 1.0
  Apex.box(cell, :metal1, c.x2 - 0.1, c.y1, strap + 0.25, c.y2)
  Apex.box(cell, :metal1, strap - 0.25, c.y1, strap + 0.25, vcc_y)

  # output bars on Metal2 over the level-1 row. Every collector rises to its own cuts on the bar,
  # because a join along the collectors of neighbouring columns adds more capacitance than a riser.
  bar_y = { "M" => 33.10, "Q_N" => 33.10, "M_N" => 35.15, "Q" => 35.15 }
  taps = Hash.new { |hash, key| hash[key] = [] }

  # Each load sits just above what its collector strap must reach, to keep the strap short: the
  # master's over the level-1 row, the slave's over the band where Q and Q_N leave for their pins.
  output_band = [35.75, 38.45]
  load_y = { "M" => 36.10, "M_N" => 36.10, "Q" => output_band[1] + 0.65, "Q_N" => output_band[1] + 0.65 }

  loads = {}
  [[q5, "M_N"], [q6, "M"], [q13, "Q"], [q12, "Q_N"]].each do |q, name|
    x = q[:collector].cx
    load = dev.rppd(cell, x - load_size[0] / 2, load_y[name], *load_size)
    Apex.box(cell, :metal1, x - 0.5, q[:collector].y1, x + 0.5, load[:bottom].y2)
    Apex.box(cell, :metal1, load[:top].x1, load[:top].y1, load[:top].x2, vcc_y)
    via1_pair.call(x, bar_y[name])
    taps[name] << [x, 0.5]
    loads[name] = x
  end
  [[q8, "M"], [q7, "M_N"], [q14, "Q_N"], [q15, "Q"]].each do |q, name|
    x = q[:collector].cx
    Apex.box(cell, :metal1, x - 0.5, q[:collector].y1, x + 0.5, bar_y[name] + 0.30)
    via1_pair.call(x, bar_y[name])
    taps[name] << [x, 0.5]
  end

  # bases on risers that end at their bar: the slave's track pair from the master, both hold
  # pairs cross-coupled
  base_riser = lambda do |q, side, name|
    b = q[:base]
    x = side > 0 ? b.x2 + 0.85 : b.x1 - 0.85
    Apex.box(cell, :metal1, [x - 0.15, b.x1 - 0.1].min, b.y1, [x + 0.15, b.x2 + 0.1].max, b.y2)
    Apex.box(cell, :metal1, x - 0.15, b.y1, x + 0.15, bar_y[name] + 0.15)
    Apex.via1(cell, x, bar_y[name])
    taps[name] << [x, 0.15]
  end
  [[q13, -1, "M_N"], [q12, -1, "M"], [q14, 1, "Q"], [q15, -1, "Q_N"]].each { |q, side, name| base_riser.call(q, side, name) }

  # master hold pair: Q8's base on M_N, Q7's on M
  [[q8, 1, "M_N"], [q7, -1, "M"]].each { |q, side, name| base_riser.call(q, side, name) }

  taps.each do |name, points|
    y = bar_y[name]
    left = points.map { |x, half| x - half }.min
    right = points.map { |x, half| x + half }.max
    Apex.box(cell, :metal2, left, y - 0.25, right, y + 0.25)
  end

  # input risers: D and D_N between the master's track bases, CLK_N and CLK from the follower bases
  # The free track between the two pins of a pair leaves room for both stacks at one height.
  input_band = [35.75, 36.95]
  bands = { "D" => input_band, "D_N" => input_band, "CLK_N" => input_band, "CLK" => input_band,
            "Q" => output_band, "Q_N" => output_band }
  riser = {
    "D" => q5[:base].x2 + 0.85,
    "D_N" => q6[:base].x1 - 0.85,
    "CLK_N" => q2[:base].x2 + 1.5,
    "CLK" => q1[:base].x1 - 1.6
  }
  Apex.base_risers(cell, riser, { "D" => q5, "D_N" => q6, "CLK_N" => q2, "CLK" => q1 }, bands)

  # Metal4 pins with one free track between the two of a pair. In a divider chain each Q node
  # carries its own pin, the D_N pin it feeds and the next stage's CLK pin, and the coupling of
  # each to its partner counts twice because the two sides move in opposite directions.
  tracks = { "D" => 41, "D_N" => 43, "CLK_N" => 55, "CLK" => 57, "Q" => 70, "Q_N" => 72 }
  sources = riser.transform_values { |x| [x, 1] }
  sources["Q"] = [loads["Q"], 2]
  sources["Q_N"] = [loads["Q_N"], 2]
  Apex.pins_from(cell, tracks, sources, bands)
end
