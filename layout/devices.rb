# Kit devices from the SG13_dev PCell library, placed by their own terminals.
# PCell sizes go in as numbers in metres: from Ruby a string reaches the Python
# PCell as bytes and the device comes out empty.

module Apex
  module Devices
    Terminal = Struct.new(:x1, :y1, :x2, :y2) do
      def cx
        (x1 + x2) / 2
      end

      def cy
        (y1 + y2) / 2
      end
    end

    def self.pcell(ly, name, params)
      cell = ly.create_cell(name, "SG13_dev", params)
      raise "SG13_dev has no PCell #{name}" unless cell
      raise "PCell #{name} #{params.inspect} came out empty" if cell.bbox.empty?
      cell
    end

    def self.place(cell, device, x, y)
      cell.insert(RBA::CellInstArray.new(device.cell_index, RBA::Trans.new(Apex.um(x), Apex.um(y))))
    end

    # npn13G2 with its emitter window centred at (x, y). Emitters repeat every
    # 1.85 um to the right. Collector Metal1 above, base Metal1 below, emitter on Metal2.
    NPN_PITCH = 1.85
    NPN_FRAME = { left: -3.35, bottom: -3.33, top: 3.78 }

    def self.npn(cell, x, y, nx)
      place(cell, pcell(cell.layout, "npn13G2", { "Nx" => nx }), x, y)
      span = NPN_PITCH * (nx - 1)
      {
        collector: Terminal.new(x - 0.925, y + 1.02, x + span + 0.925, y + 1.46),
        base: Terminal.new(x - 0.975, y - 1.26, x + span + 0.975, y - 1.02),
        emitter: Terminal.new(x - 0.925, y - 0.785, x + span + 0.925, y + 0.77),
        frame: Terminal.new(x + NPN_FRAME[:left], y + NPN_FRAME[:bottom], x + span - NPN_FRAME[:left] , y + NPN_FRAME[:top])
      }
    end

    def self.npn_width(nx)
      2 * 3.35 + NPN_PITCH * (nx - 1)
    end

    # rppd with its body from (x, y) to (x + w, y + l); contact heads below and above
    def self.rppd(cell, x, y, w, l)
      place(cell, pcell(cell.layout, "rppd", { "w" => w * 1e-6, "l" => l * 1e-6, "b" => 0 }), x, y)
      {
        bottom: Terminal.new(x + 0.02, y - 0.43, x + w - 0.02, y - 0.13),
        top: Terminal.new(x + 0.02, y + l + 0.13, x + w - 0.02, y + l + 0.43),
        frame: Terminal.new(x - 0.20, y - 0.61, x + w + 0.20, y + l + 0.61)
      }
    end

    # ptap1 with its active area from (x, y) to (x + w, y + l)
    def self.ptap(cell, x, y, w, l)
      place(cell, pcell(cell.layout, "ptap1", { "w" => w * 1e-6, "l" => l * 1e-6 }), x, y)
      { metal: Terminal.new(x + 0.07, y + 0.10, x + w - 0.07, y + l - 0.10) }
    end

    # cap_cmim with its MIM plate from (x, y) to (x + w, y + l): bottom plate on
    # Metal5, top plate on TopMetal1
    def self.cmim(cell, x, y, w, l)
      place(cell, pcell(cell.layout, "cmim", { "w" => w * 1e-6, "l" => l * 1e-6 }), x, y)
      {
        bottom: Terminal.new(x - 0.60, y - 0.60, x + w + 0.60, y + l + 0.60),
        top: Terminal.new(x - 0.02, y - 0.02, x + w + 0.02, y + l + 0.02)
      }
    end
  end
end
