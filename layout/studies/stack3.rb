# stack3: the tallest column the template must hold, three series-gated levels of
# unit pairs over a unit tail, with loads and degeneration, on the template's rows.
# It is drawn only for the template study and is not a library cell.

Apex.define("stack3") do |cell|
  dev = Apex::Devices
  width = 14.40
  middle = width / 2
  Apex.frame(cell, width)
  dev.ptap(cell, 1.0, 0.6, 2.0, 0.8)

  rows = {
    "level 1" => Apex::ROW_LEVEL1, "level 2" => Apex::ROW_LEVEL2,
    "level 3" => Apex::ROW_LEVEL3, "tail" => Apex::ROW_TAIL
  }
  frames = {}
  rows.each do |name, y|
    if name == "tail"
      frames[name] = dev.npn(cell, middle, y, 1)[:frame]
    else
      left = dev.npn(cell, middle - 3.35, y, 1)[:frame]
      right = dev.npn(cell, middle + 3.35, y, 1)[:frame]
      frames[name] = dev::Terminal.new(left.x1, left.y1, right.x2, right.y2)
    end
  end
  frames["degeneration"] = dev.rppd(cell, middle - 0.5, Apex::ROW_DEGENERATION, 1.0, 1.12)[:frame]
  loads = [middle - 3.35, middle + 3.35].map { |x| dev.rppd(cell, x - 0.5, Apex::ROW_LOAD, 1.0, 1.12)[:frame] }
  frames["loads"] = dev::Terminal.new(loads[0].x1, loads[0].y1, loads[1].x2, loads[1].y2)

  # row report, bottom to top
  order = frames.sort_by { |_, f| f.y1 }
  below = Apex::RAIL
  order.each do |name, f|
    puts format("stack3 %-13s %6.2f to %6.2f um, %5.2f um above the previous row", name, f.y1, f.y2, f.y1 - below)
    below = f.y2
  end
  puts format("stack3 free height under the VCC rail %.2f um, tile %.2f um", Apex::HEIGHT - Apex::RAIL - below, Apex::HEIGHT)
end
