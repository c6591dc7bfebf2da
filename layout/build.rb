# klayout -b -rm layout/kit.py -r layout/build.rb -rd cells=cml_buf,bias_vcs -rd out=build

here = File.dirname(File.expand_path(__FILE__))
load File.join(here, "template.rb")
load File.join(here, "devices.rb")

names = ($cells || "").split(",").map(&:strip).reject(&:empty?)
raise "build.rb: no cells given" if names.empty?
out = $out || raise("build.rb: no out folder given")
Dir.mkdir(out) unless File.directory?(out)
gds = File.join(out, "gds")
Dir.mkdir(gds) unless File.directory?(gds)

# every macro only defines its cell, and arrays draw the cells they hold
%w[cells arrays studies].each do |folder|
  Dir.glob(File.join(here, folder, "*.rb")).sort.each { |macro| load macro }
end

names.each do |name|
  ly = Apex.new_layout
  top = Apex.draw(name, ly)
  ly.write(File.join(gds, "#{name}.gds"))
  puts format("built %s, %.2f x %.2f um", name, top.bbox.width * ly.dbu, top.bbox.height * ly.dbu)
end
