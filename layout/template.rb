# apexcml cell template: tile height, rails, bias tracks, pin tracks and power taps.
# Every coordinate is in micrometres, with the cell's lower left corner at the origin.

module Apex
  LAYERS = {
    activ: [1, 0], gatpoly: [5, 0], cont: [6, 0], psd: [14, 0],
    metal1: [8, 0], metal1_pin: [8, 2], metal1_text: [8, 25],
    via1: [19, 0],
    metal2: [10, 0], metal2_pin: [10, 2], metal2_text: [10, 25],
    via2: [29, 0],
    metal3: [30, 0], metal3_pin: [30, 2], metal3_text: [30, 25],
    via3: [49, 0],
    metal4: [50, 0], metal4_pin: [50, 2], metal4_text: [50, 25],
    via4: [66, 0],
    metal5: [67, 0], metal5_pin: [67, 2], metal5_text: [67, 25],
    topvia1: [125, 0],
    topmetal1: [126, 0], topmetal1_pin: [126, 2], topmetal1_text: [126, 25],
    boundary: [189, 4]
  }

  # tile
  HEIGHT = 48.30
  WIDTH_GRID = 0.48
  RAIL = 2.0

  # bias tracks on Metal3, full width, at the tail base and the level-1 base heights
  VCS_TRACK = [6.92, 7.72]
  VBB_TRACK = [29.45, 30.25]

  # device rows: npn13G2 origins (emitter centre) and rppd body bottoms
  ROW_DEGENERATION = 3.00
  ROW_TAIL = 8.46
  ROW_LEVEL3 = 15.97
  ROW_LEVEL2 = 23.48
  ROW_LEVEL1 = 30.99
  ROW_LOAD = 43.00

  # Metal4 pin band; pin tracks sit on the 0.48 um grid, offset by half a pitch
  PIN_BAND = [35.50, 41.50]
  PIN_WIDTH = 0.26

  # via geometry
  VIA = 0.19
  VIA_PITCH = VIA + 0.22
  TOPVIA1 = 0.42

  def self.um(value)
    (value * 1000.0).round
  end

  def self.new_layout
    ly = RBA::Layout.new
    ly.dbu = 0.001
    ly.technology_name = "sg13g2"
    ly
  end

  def self.layer(ly, name)
    number, datatype = LAYERS.fetch(name)
    ly.layer(number, datatype)
  end

  def self.box(cell, name, x1, y1, x2, y2)
    x1, x2 = [x1, x2].minmax
    y1, y2 = [y1, y2].minmax
    cell.shapes(layer(cell.layout, name)).insert(RBA::Box.new(um(x1), um(y1), um(x2), um(y2)))
  end

  def self.track_x(index)
    WIDTH_GRID * index + WIDTH_GRID / 2
  end

  def self.check_width(width)
    steps = width / WIDTH_GRID
    raise "cell width #{width} is not a multiple of #{WIDTH_GRID} um" if (steps - steps.round).abs > 1e-6
  end

  # a labelled port: drawing, pin shape and text
  def self.pin(cell, metal, name, x1, y1, x2, y2, label_y: nil)
    box(cell, metal, x1, y1, x2, y2)
    box(cell, :"#{metal}_pin", x1, y1, x2, y2)
    text = RBA::Text.new(name, RBA::Trans.new(um((x1 + x2) / 2), um(label_y || (y1 + y2) / 2)))
    cell.shapes(layer(cell.layout, :"#{metal}_text")).insert(text)
  end

  # square cut with its lower and upper metal, each with endcap enclosure on all sides
  def self.via(cell, cut, lower, upper, x, y, pad: VIA + 0.10)
    h = VIA / 2
    box(cell, cut, x - h, y - h, x + h, y + h)
    p = pad / 2
    box(cell, lower, x - p, y - p, x + p, y + p) if lower
    box(cell, upper, x - p, y - p, x + p, y + p) if upper
  end

  def self.via1(cell, x, y)
    via(cell, :via1, :metal1, :metal2, x, y)
  end

  # Metal2 to a vertical Metal4 track. The Metal3 landing is narrow in x so that
  # landings on neighbouring tracks clear each other when staggered in y.
  def self.up_to_metal4(cell, x, y)
    h = VIA / 2
    box(cell, :via2, x - h, y - h, x + h, y + h)
    box(cell, :via3, x - h, y - h, x + h, y + h)
    box(cell, :metal3, x - PIN_WIDTH / 2, y - 0.28, x + PIN_WIDTH / 2, y + 0.28)
    box(cell, :metal2, x - 0.15, y - 0.145, x + 0.15, y + 0.145)
  end

  # The label goes where the cell's stack meets the pin, so that Magic takes the
  # pin node there.
  # A tail's base strip out to its right, down to the VCS track through Via1 and Via2
  def self.tail_to_vcs(cell, base)
    box(cell, :metal1, base.x2 - 0.1, base.y1, base.x2 + 0.60, base.y2)
    x = base.x2 + 0.38
    box(cell, :via1, x - 0.095, base.cy - 0.095, x + 0.095, base.cy + 0.095)
    box(cell, :metal2, x - 0.145, VCS_TRACK[0], x + 0.145, VCS_TRACK[1])
    box(cell, :via2, x - 0.095, VCS_TRACK[0] + 0.2, x + 0.095, VCS_TRACK[0] + 0.39)
  end

  # A tail of `units` unit tails on the middle line: degeneration to VEE, tail emitter to it
  # through two rows of cuts, base to the VCS track, and a fill of three segments (each Runit/2
  # for a unit tail) from the tail collector up. The device and its resistors scale together.
  # Returns the tail device and the fill segments.
  def self.tail(cell, middle, units)
    dev = Devices
    length = 1.12
    degeneration = 1.0 * units
    fill_width = 2.0 * units
    gap = 0.86 + 0.30
    span = Devices::NPN_PITCH * (units - 1)
    q_tail = dev.npn(cell, middle - span / 2, ROW_TAIL, units)
    r_tail = dev.rppd(cell, middle - degeneration / 2, ROW_DEGENERATION, degeneration, length)
    fill = (0...3).map { |i| dev.rppd(cell, middle - fill_width / 2, 13.2 + i * (length + gap), fill_width, length) }
    (0...2).each do |i|
      box(cell, :metal1, fill[i][:top].x1, fill[i][:top].y1, fill[i][:top].x2, fill[i + 1][:bottom].y2)
    end

    box(cell, :metal1, r_tail[:bottom].x1, RAIL - 0.1, r_tail[:bottom].x2, r_tail[:bottom].y2)
    head = r_tail[:top]
    box(cell, :metal1, head.x1, head.y1, head.x2, head.y1 + 0.86)
    columns = 2 * units
    offsets = (0...columns).map { |i| VIA_PITCH * (i - (columns - 1) / 2.0) }
    [head.y1 + 0.20, head.y1 + 0.61].each do |y|
      offsets.each { |dx| via1(cell, middle + dx, y) }
    end
    strap = offsets.max + 0.295
    box(cell, :metal2, middle - strap, head.y1, middle + strap, q_tail[:emitter].y2)

    tail_to_vcs(cell, q_tail[:base])
    box(cell, :metal1, middle - 0.5, q_tail[:collector].y1, middle + 0.5, fill[0][:bottom].y2)
    [q_tail, fill]
  end

  def self.unit_tail(cell, middle)
    tail(cell, middle, 1)
  end

  def self.signal_pin(cell, name, track, label_y: nil)
    x = track_x(track)
    pin(cell, :metal4, name, x - PIN_WIDTH / 2, PIN_BAND[0], x + PIN_WIDTH / 2, PIN_BAND[1], label_y: label_y)
    x
  end

  # Metal1 at from_x up to the Metal4 track at x, with a column of cuts on every level
  # between y1 and y2. A single cut is about 9 ohm, and an output's whole load current
  # passes the stack in the extracted netlist, where the collector sits on the pin node.
  def self.stack_to_pin(cell, from_x, x, y1, y2, columns: 1)
    rows = ((y2 - y1 - 0.10 + 0.22) / VIA_PITCH).floor
    raise "stack_to_pin: #{y1}..#{y2} holds no cut" if rows < 1
    first = (y1 + y2) / 2 - VIA_PITCH * (rows - 1) / 2
    ys = (0...rows).map { |i| first + VIA_PITCH * i }
    offsets = columns == 2 ? [-VIA_PITCH / 2, VIA_PITCH / 2] : [0.0]
    h = VIA / 2

    ys.each do |y|
      offsets.each { |dx| box(cell, :via1, from_x + dx - h, y - h, from_x + dx + h, y + h) }
      [:via2, :via3].each { |cut| box(cell, cut, x - h, y - h, x + h, y + h) }
    end

    reach = offsets.max + h + 0.05
    if x > from_x
      box(cell, :metal2, from_x - reach, y1, x + h + 0.01, y2)
    else
      box(cell, :metal2, x - h - 0.01, y1, from_x + reach, y2)
    end
    box(cell, :metal3, x - PIN_WIDTH / 2, y1, x + PIN_WIDTH / 2, y2)
    (y1 + y2) / 2
  end

  # Each input's base strip out to its riser at x, and the riser up to the top of its band
  def self.base_risers(cell, risers, devices, bands)
    devices.each do |name, q|
      x = risers[name]
      b = q[:base]
      box(cell, :metal1, [x - 0.15, b.x1 - 0.1].min, b.y1, [x + 0.15, b.x2 + 0.1].max, b.y2)
      box(cell, :metal1, x - 0.15, b.y1, x + 0.15, bands[name][1])
    end
  end

  # Metal4 pins on their tracks, each reached from its source [x, Via1 columns] by a cut
  # column in its band
  def self.pins_from(cell, tracks, sources, bands)
    tracks.each do |name, track|
      from_x, columns = sources[name]
      y1, y2 = bands[name]
      middle_y = stack_to_pin(cell, from_x, track_x(track), y1, y2, columns: columns)
      signal_pin(cell, name, track, label_y: middle_y)
    end
  end

  # rails, bias tracks, power taps and outline of a cell of the given width
  def self.frame(cell, width)
    check_width(width)
    top = HEIGHT

    box(cell, :boundary, 0, 0, width, top)

    [[:metal1, "VEE", 0], [:metal2, "VEE", 0], [:metal1, "VCC", top - RAIL], [:metal2, "VCC", top - RAIL]].each do |metal, net, y|
      pin(cell, metal, net, 0, y, width, y + RAIL)
    end

    # Via1 rows joining the Metal1 and Metal2 rails
    [RAIL / 2, top - RAIL / 2].each do |y|
      index = 0
      while track_x(index) + VIA / 2 + 0.05 < width
        x = track_x(index)
        box(cell, :via1, x - VIA / 2, y - VIA / 2, x + VIA / 2, y + VIA / 2) if x - VIA / 2 > 0.10
        index += 1
      end
    end

    pin(cell, :metal3, "VCS", 0, VCS_TRACK[0], width, VCS_TRACK[1])
    pin(cell, :metal3, "VBB", 0, VBB_TRACK[0], width, VBB_TRACK[1])

    power_tap(cell, width / 2, 0, "VEE")
    power_tap(cell, width / 2, top - RAIL, "VCC")
  end

  # Metal2 rail up to a TopMetal1 pad in the middle of the cell, one per rail
  def self.power_tap(cell, x, rail_bottom, net)
    y = rail_bottom + RAIL / 2
    [[-0.32, :via2], [0.32, :via2], [-0.32, :via3], [0.32, :via3], [-0.32, :via4], [0.32, :via4]].each do |dx, cut|
      box(cell, cut, x + dx - VIA / 2, y - VIA / 2, x + dx + VIA / 2, y + VIA / 2)
    end
    [:metal3, :metal4, :metal5].each { |metal| box(cell, metal, x - 0.70, y - 0.40, x + 0.70, y + 0.40) }
    box(cell, :topvia1, x - TOPVIA1 / 2, y - TOPVIA1 / 2, x + TOPVIA1 / 2, y + TOPVIA1 / 2)
    pin(cell, :topmetal1, net, x - 1.0, rail_bottom, x + 1.0, rail_bottom + RAIL)
  end

  # Node order of a closed walk over every ordered pair (i, j) of n nodes, i == j
  # included, so that n * n + 1 cells in a row show every left-right junction.
  def self.pair_sequence(n)
    raise ArgumentError, "pair_sequence needs at least one node, got #{n.inspect}" unless n.is_a?(Integer) && n >= 1
    unused = (0...n).map { |i| (0...n).to_a }
    stack = [0]
    walk = []
    until stack.empty?
      node = stack.last
      if unused[node].empty?
        walk << stack.pop
      else
        stack << unused[node].shift
      end
    end
    walk.reverse
  end

  # cell registry, filled by the macros in layout/cells and layout/arrays
  @drawers = {}

  def self.define(name, &block)
    @drawers[name] = block
  end

  def self.draw(name, ly)
    existing = ly.cell(name)
    return existing if existing
    drawer = @drawers[name] or raise "no layout macro defines #{name}"
    cell = ly.create_cell(name)
    drawer.call(cell)
    cell
  end
end
