# abut_array: the library's cells side by side in both orientations, in three rows
# that share a VEE rail and a VCC rail, so the kit's DRC sees every junction.

Apex.define("abut_array") do |cell|
  ly = cell.layout
  names = %w[cml_buf cml_and2 ecl_nor4 bias_vcs cml_dff]
  parts = names.to_h { |name| [name, Apex.draw(name, ly)] }

  # The middle row walks every ordered pair of oriented parts for the left-right junctions.
  # A mirrored row's left-right junctions are those shapes mirrored, so the outer rows hold
  # each oriented part once, ordered so that no part stands over or under its own kind.
  # The order also keeps every TopMetal1 tap at least 1.64 um clear of the taps across the
  # rail, because in a trial order taps that overlapped in part broke TM1.a and a tap
  # 1.60 um clear broke TM1.b.
  oriented = names.product([false, true])
  middle = Apex.pair_sequence(oriented.size).map { |i| oriented[i] }
  outer = [
    ["ecl_nor4", true], ["cml_and2", true], ["bias_vcs", true], ["ecl_nor4", false], ["bias_vcs", false],
    ["cml_buf", true], ["cml_buf", false], ["cml_dff", true], ["cml_dff", false], ["cml_and2", false]
  ]
  h = Apex.um(Apex::HEIGHT)
  strap = 1.92
  left = Apex.um(strap)

  # rows from the bottom: mirrored onto the middle row's VEE, upright, mirrored onto its VCC
  rows = [
    [outer, ->(x, w, mirror) { mirror ? RBA::Trans.new(RBA::Trans::R180, x + w, h) : RBA::Trans.new(RBA::Trans::M0, x, h) }],
    [middle, ->(x, w, mirror) { mirror ? RBA::Trans.new(RBA::Trans::M90, x + w, h) : RBA::Trans.new(RBA::Trans::R0, x, h) }],
    [outer, ->(x, w, mirror) { mirror ? RBA::Trans.new(RBA::Trans::R180, x + w, 3 * h) : RBA::Trans.new(RBA::Trans::M0, x, 3 * h) }]
  ]
  width = 0
  rows.each do |sequence, place|
    x = left
    sequence.each do |name, mirror|
      part = parts[name]
      w = part.bbox.width
      cell.insert(RBA::CellInstArray.new(part.cell_index, place.call(x, w, mirror)))
      x += w
    end
    width = [width, x].max
  end
  Apex.box(cell, :boundary, 0, 0, width * ly.dbu, 3 * Apex::HEIGHT)

  # The top row's VEE rail would reach the shared VEE only through the substrate,
  # so a Metal2 strap at the left end joins them.
  rail = Apex::RAIL
  h_um = Apex::HEIGHT
  Apex.box(cell, :metal2, 0.5, h_um - rail, 1.5, 3 * h_um)
  Apex.box(cell, :metal2, 0.5, h_um - rail, strap + 0.1, h_um + rail)
  Apex.box(cell, :metal2, 0.5, 3 * h_um - rail, strap + 0.1, 3 * h_um)

  # ports at the left end of the first cell: shared rails, outer rails and each row's bias tracks
  top = 3 * Apex::HEIGHT
  labels = [
    ["VCC_B", :metal1, rail / 2], ["VEE", :metal1, Apex::HEIGHT], ["VCC", :metal1, 2 * Apex::HEIGHT], ["VEE", :metal1, top - rail / 2]
  ]
  vcs = (Apex::VCS_TRACK[0] + Apex::VCS_TRACK[1]) / 2
  vbb = (Apex::VBB_TRACK[0] + Apex::VBB_TRACK[1]) / 2
  [["B", Apex::HEIGHT, -1], ["M", Apex::HEIGHT, 1], ["T", 3 * Apex::HEIGHT, -1]].each do |row, origin, sense|
    labels << ["VCS_#{row}", :metal3, origin + sense * vcs]
    labels << ["VBB_#{row}", :metal3, origin + sense * vbb]
  end
  labels.each do |name, metal, y|
    text = RBA::Text.new(name, RBA::Trans.new(Apex.um(strap + 0.3), Apex.um(y)))
    cell.shapes(Apex.layer(ly, :"#{metal}_text")).insert(text)
  end
end
