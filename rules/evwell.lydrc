<?xml version="1.0" encoding="utf-8"?>
<klayout-macro>
 <description>evwell rule deck</description>
 <version/>
 <category>drc</category>
 <prolog/>
 <epilog/>
 <doc/>
 <autorun>false</autorun>
 <autorun-early>false</autorun-early>
 <shortcut/>
 <show-in-menu>false</show-in-menu>
 <group-name>drc_scripts</group-name>
 <menu-path>tools_menu.drc.end</menu-path>
 <interpreter>dsl</interpreter>
 <dsl-interpreter-name>drc-dsl-xml</dsl-interpreter-name>
 <text>
# LAYERS
ACTIV = [1, 0]
GATPOLY = [5, 0]
PSD = [14, 0]
NWELL = [31, 0]
BOUNDARY = [189, 4]
EDGE_RING_HALF = 0.15   # ring sides straddle the cell edges by this much

# REPORTING
def um(value)
  format("%.3f", value * source.layout.dbu)
end

def place(polygon)
  centre = polygon.bbox.center
  "(#{um(centre.x)}, #{um(centre.y)}) um"
end

# prBoundary of every child of the top cell, so that a violation in a row names its cell
def child_boundaries
  layout = source.layout
  index = layout.find_layer(*BOUNDARY)
  return [] unless index
  found = []
  source.cell_obj.each_inst do |instance|
    box = instance.cell.bbox_per_layer(index)
    next if box.empty?
    instance.cell_inst.each_trans do |trans|
      placed = box.transformed(trans)
      orientation = trans.to_s.split(" ").first
      found.push([placed, "#{instance.cell.name} (#{orientation}, lower left at #{um(placed.left)}, #{um(placed.bottom)})"])
    end
  end
  found
end

# Cells judged one by one: every child with a prBoundary in a row, else the top cell itself
def cell_boxes(boundaries)
  return boundaries unless boundaries.empty?
  index = source.layout.find_layer(*BOUNDARY)
  box = index ? source.cell_obj.bbox_per_layer(index) : RBA::Box.new
  box.empty? ? [] : [[box, source.cell_name]]
end

def owner(polygon, boundaries)
  hit = boundaries.find { |box, name| box.contains?(polygon.bbox.center) }
  hit ? hit[1] : source.cell_name
end

# Merging keeps polygons that only touch at a corner apart, so a ring closed at a single point is open.
def loops(layer)
  region = layer.data.dup
  region.min_coherence = true
  region.merged
end

# EV.RING
# Poly over a ring forms a channel and cuts the ring. A gate passes when it lies inside a hole of a merged
# ptap (NMOS) or ntap (PMOS) polygon and does not touch that polygon.
def ev_ring(boundaries)
  activ = input(*ACTIV)
  poly = input(*GATPOLY)
  psd = input(*PSD)
  nwell = input(*NWELL)

  gate = activ.and(poly)
  tap = activ.not(poly)
  halves = [["NMOS", "ptap", gate.not(nwell).data.merged, loops(tap.and(psd).not(nwell))],
            ["PMOS", "ntap", gate.and(nwell).data.merged, loops(tap.and(nwell).not(psd))]]

  errors = []
  halves.each do |kind, ring, gates, taps|
    if taps.is_empty?
      errors.push("#{source.cell_name}: no #{ring} Activ")
      next
    end
    holes = taps.holes
    gates.not_inside(holes).each do |polygon|
      errors.push("#{owner(polygon, boundaries)}: #{kind} gate at #{place(polygon)} is not inside a closed #{ring} ring")
    end
    gates.inside(holes).interacting(taps).each do |polygon|
      errors.push("#{owner(polygon, boundaries)}: #{kind} gate at #{place(polygon)} touches the #{ring} ring")
    end
    one_ring(kind, ring, gates, holes, cell_boxes(boundaries), errors)
  end

  errors.each { |text| puts "EV.RING #{text}" }
  puts "EV.RING #{source.cell_name}: #{halves[0][2].count} NMOS gates, #{halves[1][2].count} PMOS gates, " +
       "#{errors.size} violations"
  errors.size
end

# A private loop around some devices must not stand in for the cell's ring, so one hole must hold every
# gate of the half and reach the inner edges of the ring sides on both cell edges.
def one_ring(kind, ring, gates, holes, cells, errors)
  edge = (EDGE_RING_HALF / source.layout.dbu).round
  cells.each do |box, name|
    mine = RBA::Region.new
    gates.each { |polygon| mine.insert(polygon) if box.contains?(polygon.bbox.center) }
    next if mine.is_empty? || mine.count != mine.inside(holes).count
    around = holes.each.any? do |hole|
      outline = hole.bbox
      outline.left &lt;= box.left + edge &amp;&amp; outline.right >= box.right - edge &amp;&amp;
        mine.inside(RBA::Region.new(hole)).count == mine.count
    end
    next if around
    errors.push("#{name}: its #{kind} gates (#{mine.count}) lie in no one closed #{ring} ring between its edges")
  end
end

# RUN
begin
  raise "no input, give -rd input=FILE.gds" if $input.to_s.empty?
  raise "#{$input}: no such file" unless File.file?($input)
  probe = RBA::Layout.new
  probe.read($input)
  tops = $top.to_s.empty? ? probe.top_cells.collect { |cell| cell.name } : [$top]   # each judged alone
  raise "#{$input}: no cell to check" if tops.empty?

  violations = 0
  tops.each do |name|
    source($input, name)
    boundaries = child_boundaries
    violations += ev_ring(boundaries)
  end
  exit(violations == 0 ? 0 : 1)

# An input that cannot be judged exits 2, apart from the 1 of a violation.
rescue StandardError => error
  $stderr.puts "evwell rules: #{error.message}"
  exit 2
end
</text>
</klayout-macro>
