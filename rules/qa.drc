# ============================================================================
# qa.drc    guard rings and state-node spacing of hardened cells
# ============================================================================
#
# klayout -b -r rules/qa.drc -rd input=GDS -rd report=TXT -rd cells=SPEC
#
# SPEC names each hardened cell with its state nodes and exempt pairs:
#   DIV3_WN:X1,Z1,Q1B,X2,Z2,Q2B:Q1B/X2;TFF_R:A,B,C,E:B/C
# The report is read by fulcrum/qa.py, which judges it.

REACH = 3.0                         # largest spacing measured between cells, um

# ----------------------------------------------------------------------------
# Input
# ----------------------------------------------------------------------------

[$input, $report, $cells].each_with_index do |value, index|
  value.to_s.empty? and raise "qa.drc needs -rd #{%w(input report cells)[index]}"
end
File.file?($input) or raise "qa.drc: no GDS at #{$input}"

source($input)
flat
verbose(false)

layout = source.layout
dbu    = layout.dbu

hardened = {}
$cells.split(";").each do |entry|
  name, nodes, pairs = entry.split(":", -1)
  (name && nodes && pairs) or raise "qa.drc: garbled cell entry #{entry.inspect}"
  exempt = pairs.split(",").collect { |pair| pair.split("/").sort }
  hardened[name] = { "nodes" => nodes.split(","), "exempt" => exempt }
end

# ----------------------------------------------------------------------------
# Layers
# ----------------------------------------------------------------------------

activ    = input(1, 0)
poly     = input(5, 0)
cont     = input(6, 0)
metal1   = input(8, 0)
via1     = input(19, 0)
metal2   = input(10, 0)
via2     = input(29, 0)
metal3   = input(30, 0)
via3     = input(49, 0)
metal4   = input(50, 0)
psd      = input(14, 0)
nwell    = input(31, 0)

texts = [[8, 25], [10, 25], [30, 25], [50, 25]].collect { |l, d| labels(l, d) }

# Diffusion of each kind; poly over a ring strip would cut it, so it is taken out
pdiff_all = activ & psd
ndiff_all = activ - psd
nmos_act  = ndiff_all - nwell
pmos_act  = pdiff_all & nwell
pring     = (pdiff_all - nwell) - poly
nring     = (ndiff_all & nwell) - poly
nsd       = nmos_act - poly
psd_dev   = pmos_act - poly
ngate     = nmos_act & poly
pgate     = pmos_act & poly

# ----------------------------------------------------------------------------
# Connectivity
# ----------------------------------------------------------------------------

connect(nsd, cont)
connect(psd_dev, cont)
connect(poly, cont)
connect(cont, metal1)
connect(metal1, via1)
connect(via1, metal2)
connect(metal2, via2)
connect(via2, metal3)
connect(metal3, via3)
connect(via3, metal4)
[metal1, metal2, metal3, metal4].zip(texts).each { |metal, text| connect(metal, text) }

netlist
l2n = l2n_data

# ----------------------------------------------------------------------------
# Hardened instances
# ----------------------------------------------------------------------------
# Each cell's prBoundary gives the place of its instance.

instances = []
boundary = layout.find_layer(189, 4)
boundary or raise "qa.drc: the layout has no prBoundary layer"
iterator = RBA::RecursiveShapeIterator.new(layout, source.cell_obj, boundary)
while !iterator.at_end?
  name = iterator.cell.name
  if hardened[name]
    box = iterator.shape.bbox.transformed(iterator.trans)
    instances << { "cell" => name, "box" => box }
  end
  iterator.next
end

def place(instances, box)
  instances.index { |instance| instance["box"].contains?(box.center) }
end

out = File.open($report, "w")
instances.each_with_index do |instance, index|
  box = instance["box"]
  out.puts "instance #{index} #{instance["cell"]} %.3f %.3f %.3f %.3f" %
    [box.left * dbu, box.bottom * dbu, box.right * dbu, box.top * dbu]
end

# ----------------------------------------------------------------------------
# Ring rule
# ----------------------------------------------------------------------------
# Each ring, clipped to the cell, must hold every device diffusion of its type
# inside one of its holes.

[["p", pring, nmos_act], ["n", nring, pmos_act]].each do |kind, ring, devices|
  instances.each_with_index do |instance, index|
    clip = RBA::Region.new(instance["box"])
    holes = (ring.data & clip).holes
    inside = devices.data & clip
    open = inside.merged.not_inside(holes)
    out.puts "ring #{index} #{kind} #{inside.merged.count} #{open.count}"
  end
end

# ----------------------------------------------------------------------------
# State nodes
# ----------------------------------------------------------------------------

kinds = { "n" => [nsd, ngate], "p" => [psd_dev, pgate] }
nodes = []
l2n.netlist.top_circuit.each_net do |net|
  name = net.name
  next if name.to_s.empty?
  regions = {}
  kinds.each { |kind, (sd, gate)| regions[kind] = l2n.shapes_of_net(net, sd.data, true).merged }
  extent = regions.values.inject(RBA::Box.new) { |box, region| box + region.bbox }
  next if extent.empty?
  index = place(instances, extent)
  next unless index
  names = name.split(",")
  names.each do |part|
    next unless hardened[instances[index]["cell"]]["nodes"].include?(part)
    nodes << { "instance" => index, "name" => part, "drains" => regions }
    out.puts "node #{index} #{part} #{regions["n"].count} #{regions["p"].count}"
  end
end

# ----------------------------------------------------------------------------
# Spacing rule
# ----------------------------------------------------------------------------

def spacing(first, second, reach)
  pairs = RBA::Region.new(first).separation_check(RBA::Region.new(second), reach)
  pairs.each.collect { |pair| distance(pair) }.min
end

# Just inside the reach KLayout can clip a corner-to-corner pair down to two
# points, and gives their edge distance as 0; such a pair is measured from
# point to point.
def distance(pair)
  first, second = pair.first, pair.second
  return pair.distance unless first.is_degenerate? && second.is_degenerate?
  first.p1.distance(second.p1)
end

def joined(first, second, gates)
  grown = [first, second].collect { |polygon| RBA::Region.new(polygon).sized(1) }
  gates.each.any? do |gate|
    region = RBA::Region.new(gate)
    grown.all? { |grow| !(grow & region).is_empty? }
  end
end

reach = (REACH / dbu).round
span  = (20.0 / dbu).round

def near(first, second, reach)
  first.enlarged(reach, reach).overlaps?(second)
end

def measure(out, first, second, same, exempt, limit, kinds)
  kinds.each do |kind, (sd, gate)|
    nearest = nil
    excused = nil
    first["drains"][kind].each do |a|
      second["drains"][kind].each do |b|
        distance = spacing(a, b, limit)
        next unless distance
        if exempt && joined(a, b, gate.data)
          excused = [excused, distance].compact.min
        else
          nearest = [nearest, distance].compact.min
        end
      end
    end
    head = same ? "pair #{first["instance"]} #{first["name"]} #{second["name"]}" :
      "cross #{first["instance"]} #{first["name"]} #{second["instance"]} #{second["name"]}"
    nearest and out.puts "#{head} #{kind} %.3f" % (nearest * $dbu)
    excused and out.puts "exempt #{first["instance"]} #{first["name"]} #{second["name"]} #{kind} %.3f" % (excused * $dbu)
  end
end

$dbu = dbu
by_instance = nodes.group_by { |node| node["instance"] }
instances.each_index do |i|
  (by_instance[i] || []).combination(2) do |first, second|
    pair = [first["name"], second["name"]].sort
    exempt = hardened[instances[i]["cell"]]["exempt"].include?(pair)
    measure(out, first, second, true, exempt, span, kinds)
  end
  (i + 1 ... instances.size).each do |j|
    next unless near(instances[i]["box"], instances[j]["box"], reach)
    (by_instance[i] || []).each do |first|
      (by_instance[j] || []).each do |second|
        measure(out, first, second, false, false, reach, kinds)
      end
    end
  end
end

out.puts "end"
out.close
