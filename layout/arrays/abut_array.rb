# abut_array: the library's cells side by side in both orientations, in three rows
# that share a VEE rail and a VCC rail, so the kit's DRC sees every junction.

Apex.define("abut_array") do |cell|
  ly = cell.layout
  parts = %w[cml_buf cml_and2 ecl_nor4 bias_vcs cml_dff].map { |name| Apex.draw(name, ly) }

  oriented = parts.product([false, true])
  sequence = Apex.pair_sequence(oriented.size).map { |i| oriented[i] }
  h = Apex.um(Apex::HEIGHT)
  strap = 1.92
  left = Apex.um(strap)

  # rows from the bottom: mirrored onto the middle row's VEE, upright, mirrored onto its VCC
  rows = [
    ->(x, w, mirror) { mirror ? RBA::Trans.new(RBA::Trans::R180, x + w, h) : RBA::Trans.new(RBA::Trans::M0, x, h) },
    ->(x, w, mirror) { mirror ? RBA::Trans.new(RBA::Trans::M90, x + w, h) : RBA::Trans.new(RBA::Trans::R0, x, h) },
    ->(x, w, mirror) { mirror ? RBA::Trans.new(RBA::Trans::R180, x + w, 3 * h) : RBA::Trans.new(RBA::Trans::M0, x, 3 * h) }
  ]
  width = 0
  rows.each do |place|
    x = left
    sequence.each do |part, mirror|
      w = part.bbox.width
      cell.insert(RBA::CellInstArray.new(part.cell_index, place.call(x, w, mirror)))
      x += w
    end
    width = x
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
