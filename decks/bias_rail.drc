# apexcml bias-rail deck: the VCS and VBB tracks of the cell template

HEIGHT = 48.30
RAIL = 2.0
TRACKS = { "VCS" => [6.92, 7.72], "VBB" => [29.45, 30.25] }
GROUP_CLIENTS = 16
BIAS_CELL = "bias_vcs"
BOUNDARY = [189, 4]
MIM = [36, 0]
GDS_HEADER = "\x00\x06\x00\x02".b

SUPPLY_NAME = /\AV(CC|EE)(_\w+)?\z/
BIAS_NAME = /\AV(CS|BB)(_\w+)?\z/

# Metal1 to TopMetal2, each with the via above it and with pin shapes counted as metal
STACK = [
  [[8, 0], [8, 2], [8, 25]], [19, 0],
  [[10, 0], [10, 2], [10, 25]], [29, 0],
  [[30, 0], [30, 2], [30, 25]], [49, 0],
  [[50, 0], [50, 2], [50, 25]], [66, 0],
  [[67, 0], [67, 2], [67, 25]], [125, 0],
  [[126, 0], [126, 2], [126, 25]], [133, 0],
  [[134, 0], [134, 2], [134, 25]]
]
METAL1_INDEX = 0
METAL3_INDEX = 2

CHECKS = %w[template groups]

class InputError < StandardError; end

Finding = Struct.new(:rule, :text, :box)
Placed = Struct.new(:name, :box, :flipped)
Segment = Struct.new(:row, :x1, :x2, :flipped, :cells)
Track = Struct.new(:kind, :segment, :box, :names, :nets)

def um(value)
  format("%.3f", value).sub(/0+\z/, "").sub(/\.\z/, "")
end

def where(box, dbu)
  d = box.to_dtype(dbu)
  return "at x #{um(d.left)}, y #{um(d.bottom)}" if d.width == 0 && d.height == 0
  "x #{um(d.left)} to #{um(d.right)}, y #{um(d.bottom)} to #{um(d.top)}"
end

def layer_index(layout, number, datatype)
  layout.layer_indexes.find do |index|
    info = layout.get_info(index)
    info.layer == number && info.datatype == datatype
  end
end

def own_region(cell, spec)
  index = layer_index(cell.layout, *spec)
  index ? RBA::Region.new(cell.shapes(index)) : RBA::Region.new
end

# reading
def read_input(path, top_name)
  raise InputError, "no such file" unless File.file?(path)
  raise InputError, "not a GDS file" unless File.binread(path, 4) == GDS_HEADER

  layout = RBA::Layout.new
  begin
    layout.read(path)
  rescue => error
    raise InputError, "unreadable GDS (#{error.message.lines.first.strip})"
  end

  if top_name
    top = layout.cell(top_name) or raise InputError, "no cell #{top_name}"
  else
    tops = layout.top_cells
    raise InputError, "no top cell" if tops.empty?
    raise InputError, "several top cells (#{tops.map(&:name).join(', ')}), give -rd top_cell=NAME" if tops.size > 1
    top = tops.first
  end

  boundary = own_region(top, BOUNDARY).merged
  raise InputError, "no prBoundary (189/4) in #{top.name}" if boundary.is_empty?
  raise InputError, "prBoundary of #{top.name} is not one rectangle" unless boundary.count == 1 && boundary.is_box?
  [layout, top, boundary.bbox]
end

# rows and the cells placed in them
def rows_of(layout, boundary)
  height = (HEIGHT / layout.dbu).round
  rows = (boundary.height.to_f / height).round
  unless rows >= 1 && rows * height == boundary.height
    raise InputError, "height #{um(boundary.height * layout.dbu)} um is not a whole number of #{um(HEIGHT)} um rows"
  end
  [rows, height]
end

def placed_cells(top, findings)
  placed = []
  top.each_inst do |instance|
    child = instance.cell
    outline = own_region(child, BOUNDARY)
    next if outline.is_empty?

    if instance.is_complex?
      findings << Finding.new("placement", "#{child.name} is placed magnified or at an odd angle", instance.bbox)
      next
    end
    instance.cell_inst.each_trans do |trans|
      box = outline.bbox.transformed(trans)
      case trans.rot
      when RBA::Trans::R0.rot, RBA::Trans::M90.rot
        placed << Placed.new(child.name, box, false)
      when RBA::Trans::R180.rot, RBA::Trans::M0.rot
        placed << Placed.new(child.name, box, true)
      else
        findings << Finding.new("placement", "#{child.name} is placed rotated by 90 degrees", box)
      end
    end
  end
  placed
end

def segments_of(top, boundary, rows, height, findings)
  placed = placed_cells(top, findings)
  if placed.empty?
    raise InputError, "#{rows} rows high but holds no placed cell with a prBoundary" if rows > 1
    return [Segment.new(0, boundary.left, boundary.right, false, [Placed.new(top.name, boundary, false)])], false
  end

  by_row = Array.new(rows) { [] }
  placed.each do |cell|
    row = (cell.box.bottom - boundary.bottom) / height
    if cell.box.height != height || (cell.box.bottom - boundary.bottom) % height != 0 || row < 0 || row >= rows ||
       cell.box.left < boundary.left || cell.box.right > boundary.right
      findings << Finding.new("placement", "#{cell.name} does not fill one row of the block", cell.box)
    else
      by_row[row] << cell
    end
  end

  segments = []
  by_row.each_with_index do |cells, row|
    row_box = RBA::Box.new(boundary.left, boundary.bottom + row * height, boundary.right, boundary.bottom + (row + 1) * height)
    if cells.empty?
      findings << Finding.new("placement", "row #{row} holds no cell", row_box)
      next
    end
    if cells.map(&:flipped).uniq.size > 1
      findings << Finding.new("placement", "row #{row} mixes upright and mirrored cells", row_box)
    end

    # abutted runs of equal orientation
    cells.sort_by { |cell| cell.box.left }.each do |cell|
      last = segments.last
      if last && last.row == row && last.x2 == cell.box.left && last.flipped == cell.flipped
        last.x2 = cell.box.right
        last.cells << cell
      elsif last && last.row == row && last.x2 > cell.box.left
        findings << Finding.new("placement", "#{cell.name} overlaps #{last.cells.last.name}", cell.box & last.cells.last.box)
        last.x2 = [last.x2, cell.box.right].max
        last.cells << cell
      else
        segments << Segment.new(row, cell.box.left, cell.box.right, cell.flipped, [cell])
      end
    end
  end
  [segments, true]
end

def track_box(kind, segment, x1, x2, bottom, height, dbu)
  low, high = TRACKS[kind].map { |y| (y / dbu).round }
  y0 = bottom + segment.row * height
  if segment.flipped
    RBA::Box.new(x1, y0 + height - high, x2, y0 + height - low)
  else
    RBA::Box.new(x1, y0 + low, x2, y0 + high)
  end
end

# rules 1 and 2: each track fills its box, and no Metal3 joins it outside the box
def check_geometry(tracks, metal3, findings, dbu)
  boxes = RBA::Region.new
  tracks.each { |track| boxes.insert(track.box) }

  tracks.each do |track|
    box = RBA::Region.new(track.box)
    heights = "y #{um(track.box.bottom * dbu)} to #{um(track.box.top * dbu)}"
    (box - metal3).each do |gap|
      if gap.bbox == track.box
        findings << Finding.new("1 height", "no #{track.kind} track at #{heights}", gap.bbox)
      elsif gap.bbox.height == track.box.height
        findings << Finding.new("2 span", "#{track.kind} track is open from x #{um(gap.bbox.left * dbu)} to #{um(gap.bbox.right * dbu)}", gap.bbox)
      else
        findings << Finding.new("1 height", "#{track.kind} track does not fill #{heights}", gap.bbox)
      end
    end
    ((metal3.interacting(box) - boxes).interacting(box)).each do |extra|
      findings << Finding.new("1 height", "Metal3 joins the #{track.kind} track outside #{heights}", extra.bbox)
    end
  end
end

# rule 3: each track carries its own name, and every bias label sits on its track
def attach_labels(tracks, texts)
  strays = []
  texts.each do |name, point|
    on = tracks.select { |track| track.box.contains?(point) }
    on.each { |track| track.names << name }
    strays << [name, point] if on.empty? && name =~ BIAS_NAME
  end
  strays
end

def check_labels(tracks, strays, block, findings)
  strays.each do |name, point|
    findings << Finding.new("3 label", "label #{name} is on no bias track", RBA::Box.new(point, point))
  end

  tracks.each do |track|
    own = block ? /\A#{track.kind}(_\w+)?\z/ : /\A#{track.kind}\z/
    names = track.names.uniq
    findings << Finding.new("3 label", "#{track.kind} track has no #{track.kind} label", track.box) if names.none? { |name| name =~ own }
    names.reject { |name| name =~ own }.each do |name|
      findings << Finding.new("3 label", "label #{name} on the #{track.kind} track", track.box)
    end
    if names.size > 1
      findings << Finding.new("3 label", "#{track.kind} track carries several names (#{names.join(', ')})", track.box)
    end
  end

  owners = Hash.new { |hash, name| hash[name] = [] }
  tracks.each { |track| track.names.uniq.each { |name| owners[name] << track } }
  owners.each do |name, owned|
    next unless name =~ BIAS_NAME && owned.size > 1
    owned.each { |track| findings << Finding.new("3 label", "label #{name} names more than one track", track.box) }
  end
end

def interior_points(region)
  region.decompose_trapezoids_to_region.each.map { |piece| piece.bbox.center }
end

def nets_at(l2n, layer, region)
  interior_points(region).map { |point| l2n.probe_net(layer, point) }.compact.uniq(&:cluster_id)
end

# rule 4: no track net is the net of a VCC or VEE label or rail
def supply_nets(l2n, conductors, flat_texts, segments, boundary, height, findings, dbu)
  supplies = Hash.new { |hash, id| hash[id] = [] }
  found = { "VCC" => 0, "VEE" => 0 }

  conductors.each_with_index do |layer, index|
    flat_texts[index].each do |text|
      next unless text.string =~ SUPPLY_NAME
      net = l2n.probe_net(layer, text.position)
      next unless net
      supplies[net.cluster_id] << text.string
      found[text.string[0, 3]] += 1
    end
  end
  found.each do |name, count|
    findings << Finding.new("4 supply", "no #{name} label on metal", boundary) if count.zero?
  end

  metal1 = conductors[METAL1_INDEX]
  half_rail = (RAIL / 2 / dbu).round
  segments.each do |segment|
    y0 = boundary.bottom + segment.row * height
    low, high = segment.flipped ? %w[VCC VEE] : %w[VEE VCC]
    segment.cells.each do |cell|
      x = cell.box.center.x
      [[low, y0 + half_rail], [high, y0 + height - half_rail]].each do |name, y|
        point = RBA::Point.new(x, y)
        net = l2n.probe_net(metal1, point)
        if net
          supplies[net.cluster_id] << name
        else
          findings << Finding.new("4 supply", "no Metal1 #{name} rail under #{cell.name}", RBA::Box.new(point, point).enlarged(half_rail))
        end
      end
    end
  end
  supplies
end

def check_shorts(tracks, supplies, findings)
  tracks.each do |track|
    track.nets.each do |net|
      names = supplies[net.cluster_id].uniq
      next if names.empty?
      findings << Finding.new("4 short", "#{track.kind} track is joined to #{names.join(', ')}", track.box)
    end
  end

  by_net = Hash.new { |hash, id| hash[id] = [] }
  tracks.each { |track| track.nets.each { |net| by_net[net.cluster_id] << track } }
  by_net.each_value do |joined|
    next unless joined.map(&:kind).uniq.size > 1
    boxes = joined.map(&:box)
    findings << Finding.new("4 short", "VCS and VBB tracks are joined", boxes.reduce { |sum, box| sum + box })
  end
end

# rule S1: one bias_vcs and at most 16 clients on each continuous VCS track
def check_groups(segments, tracks, l2n, metal3, metal3_conductor, bottom, height, findings, dbu)
  names = {}
  tracks.each { |track| track.nets.each { |net| names[net.cluster_id] = track.names.uniq } if track.kind == "VCS" }

  groups = Hash.new { |hash, id| hash[id] = [] }
  segments.each do |segment|
    segment.cells.each do |cell|
      box = track_box("VCS", segment, cell.box.left, cell.box.right, bottom, height, dbu)
      net = nets_at(l2n, metal3_conductor, RBA::Region.new(box) & metal3).first
      if net
        groups[net.cluster_id] << [cell, box]
      else
        findings << Finding.new("S1 group", "no VCS track in #{cell.name}", box)
      end
    end
  end

  groups.each do |id, members|
    area = members.map(&:last).reduce { |sum, box| sum + box }
    label = names[id] && !names[id].empty? ? names[id].join(", ") : "unlabelled"
    bias = members.count { |cell, _| cell.name == BIAS_CELL }
    clients = members.size - bias
    if bias != 1
      findings << Finding.new("S1 group", "VCS track (#{label}) holds #{bias} #{BIAS_CELL}, not exactly one", area)
    end
    if clients > GROUP_CLIENTS
      findings << Finding.new("S1 group", "VCS track (#{label}) holds #{clients} clients, more than #{GROUP_CLIENTS}", area)
    end
  end
  groups.size
end

def check_input(path, top_name, checks)
  layout, top, boundary = read_input(path, top_name)
  dbu = layout.dbu
  rows, height = rows_of(layout, boundary)
  findings = []
  segments, block = segments_of(top, boundary, rows, height, findings)
  raise InputError, "the groups check needs a block of placed cells" if checks.include?("groups") && !block
  raise InputError, "no row of cells to check" if segments.empty?

  source(top)
  flat

  # connectivity, Metal1 to TopMetal2
  conductors = []
  vias = []
  STACK.each_with_index do |spec, index|
    if index.even?
      conductors << spec[0, 2].map { |layer| input(*layer) }.reduce(:+)
    else
      via = input(*spec)
      via -= input(*MIM) if spec == [125, 0]
      vias << via
    end
  end
  net = netter
  vias.each_with_index do |via, index|
    net.connect(conductors[index], via)
    net.connect(via, conductors[index + 1])
  end
  l2n = net.l2n_data
  conductor_data = conductors.map(&:data)
  flat_texts = STACK.each_with_index.select { |_, index| index.even? }.map { |spec, _| labels(*spec[2]).data }

  metal3 = input(30, 0).data
  tracks = []
  segments.each do |segment|
    TRACKS.each_key do |kind|
      box = track_box(kind, segment, segment.x1, segment.x2, boundary.bottom, height, dbu)
      tracks << Track.new(kind, segment, box, [], [])
    end
  end
  tracks.each { |track| track.nets = nets_at(l2n, conductor_data[METAL3_INDEX], RBA::Region.new(track.box) & metal3) }

  # only the top cell's own labels name its tracks
  texts = []
  index = layer_index(layout, 30, 25)
  top.shapes(index).each { |shape| texts << [shape.text_string, shape.text_pos] if shape.is_text? } if index
  strays = attach_labels(tracks, texts)

  if checks.include?("template")
    check_geometry(tracks, metal3, findings, dbu)
    check_labels(tracks, strays, block, findings)
    supplies = supply_nets(l2n, conductor_data, flat_texts, segments, boundary, height, findings, dbu)
    check_shorts(tracks, supplies, findings)
  end

  groups = 0
  if checks.include?("groups")
    groups = check_groups(segments, tracks, l2n, metal3, conductor_data[METAL3_INDEX], boundary.bottom, height, findings, dbu)
  end

  summary = "#{rows} row#{rows == 1 ? '' : 's'}, #{segments.size} segment#{segments.size == 1 ? '' : 's'}, #{tracks.size} tracks"
  summary += ", #{groups} VCS group#{groups == 1 ? '' : 's'}" if checks.include?("groups")
  [top.name, findings, summary, dbu]
end

# inputs and options
inputs = ($input || "").split(/[,\s]+/).reject(&:empty?)
checks = ($checks || "template").split(",").map(&:strip)
top_name = $top_cell && !$top_cell.empty? ? $top_cell : nil

if inputs.empty?
  $stderr.puts "bias_rail: no input given (-rd input=FILE.gds)"
  exit 2
end
unknown = checks - CHECKS
if checks.empty? || !unknown.empty?
  $stderr.puts "bias_rail: unknown check #{unknown.join(', ')} (known: #{CHECKS.join(', ')})"
  exit 2
end

database = RBA::ReportDatabase.new("bias_rail")
database.description = "apexcml bias-rail deck (#{checks.join(', ')})"
categories = {}
errors = 0
failed = 0

inputs.each do |path|
  started = Time.now
  begin
    name, findings, summary, dbu = check_input(path, top_name, checks)
  rescue InputError => error
    errors += 1
    puts "bias_rail: #{path}: cannot check, #{error.message}"
    next
  rescue => error
    errors += 1
    puts "bias_rail: #{path}: cannot check, the deck stopped (#{error.class}: #{error.message.lines.first.to_s.strip})"
    next
  end

  summary += format(", %.2f s", Time.now - started)
  cell = database.create_cell(name, File.basename(path))
  findings.each do |finding|
    category = categories[finding.rule] ||= database.create_category(finding.rule)
    item = database.create_item(cell.rdb_id, category.rdb_id)
    item.add_value(finding.box.to_dtype(dbu))
    item.add_value(finding.text)
  end

  if findings.empty?
    puts "bias_rail: #{path} (#{name}): clean (#{checks.join(', ')}; #{summary})"
  else
    failed += 1
    puts "bias_rail: #{path} (#{name}): #{findings.size} violation#{findings.size == 1 ? '' : 's'} (#{checks.join(', ')}; #{summary})"
    findings.each { |finding| puts "  #{finding.rule}: #{finding.text} (#{where(finding.box, dbu)})" }
  end
end

clean = inputs.size - failed - errors
puts "bias_rail: #{inputs.size} input#{inputs.size == 1 ? '' : 's'}, #{clean} clean, #{failed} with violations, #{errors} not checked"
status = errors > 0 ? 2 : failed > 0 ? 1 : 0

if $report && !$report.empty?
  if inputs.size == 1 && database.each_cell.first
    database.top_cell_name = database.each_cell.first.name
    database.original_file = File.expand_path(inputs.first)
  end
  begin
    database.save($report)
  rescue => error
    puts "bias_rail: cannot write the report #{$report} (#{error.message.lines.first.to_s.strip})"
    status = 2
  end
end

# In the GUI an exit would close KLayout, so the status is only returned in batch mode.
exit(status) if RBA::MainWindow.instance.nil?
