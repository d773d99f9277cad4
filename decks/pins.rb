# encoding: UTF-8
# zicel pin deck: every signal pin must offer at least two on-grid Via1
# landings, stay out of the rail keep-out bands and carry its label on a pin.
#
#   klayout -b -r decks/pins.rb -rd input=GDS -rd topcell=CELL \
#           -rd template=build/template.json -rd out=RESULT.json
#   or, for several top cells of one GDS in one run (planted-fault sweeps):
#           -rd topcell=CELL1,CELL2,... -rd out=FOLDER  (FOLDER/CELLn.json each; an OUT that does
#           not end in .json is such a folder, for one top cell too)
#
# Every number comes from the template JSON (`zicel template json`):
#   Metal1 tracks  y = m1_offset + k * m1_pitch
#   Metal2 tracks  x = m2_offset + k * m2_pitch
#   Via1 site      via1_size square centred on a track crossing; its Metal1
#                  enclosure box (size + 2*along) x (size + 2*across), in either
#                  orientation, must lie inside the pin's Metal1 (8/2 pin shape
#                  AND 8/0 drawing), and the Via1 inside the cell (prBoundary).
#   Rails          centred on y = k * height, width rail_width; keep-out band
#                  from each rail edge to rail edge + rail_keepout.
# Rules:
#   PIN.a  fewer than 2 on-grid Via1 sites on a signal pin
#   PIN.b  signal pin Metal1 overlaps a rail keep-out band
#   PIN.c  signal label (8/25) not on a Metal1.pin (8/2) shape
#   PIN.d  Metal1.pin (8/2) under a signal label not covered by Metal1 (8/0)
# The pin is the union of the 8/2 polygons (as drawn, not merged with
# neighbours) that hold the label point; PIN.b looks at all Metal1 (8/0,
# merged) connected to it, so a pin shorted to a rail also fails PIN.b.
# Writes OUT (JSON, per pin: label, site count, site coordinates, errors) and
# OUT with .lyrdb in place of .json (markers to open over the GDS in KLayout).
# Exit status: 0 clean, 1 rule violations, 2 bad input.
require "json"

SUPPLY = %w[VDD VSS]
MIN_SITES = 2

def fail_input(msg)
  STDERR.puts "pins.rb: #{msg}"
  exit 2
end

[$input, $topcell, $template, $out].each_with_index do |v, i|
  fail_input("missing -rd #{%w[input topcell template out][i]}=...") if v.nil? || v.to_s.empty?
end
fail_input("no such GDS #{$input}") unless File.exist?($input)

t = JSON.parse(File.read($template))
layout = RBA::Layout.new
layout.read($input)
tops = $topcell.to_s.split(",")
tops.each { |n| fail_input("no top cell #{n} in #{$input}") unless layout.cell(n) }
# OUT ending in .json: the result of the one top cell; otherwise a folder, FOLDER/CELL.json each
fail_input("-rd out=#{$out} is one file, for #{tops.size} top cells") if $out.end_with?(".json") && tops.size != 1
outs = $out.end_with?(".json") ? [$out] : tops.map { |n| File.join($out, "#{n}.json") }
dbu = layout.dbu
um = lambda { |v| (v.to_f / dbu).round }

m1_pitch = um.call(t["m1_pitch"]); m1_off = um.call(t["m1_offset"])
m2_pitch = um.call(t["m2_pitch"]); m2_off = um.call(t["m2_offset"])
via = um.call(t["via1_size"])
enc_along = um.call(t["via1_m1_enc"][0]); enc_across = um.call(t["via1_m1_enc"][1])
height = um.call(t["height"])
rail_half = um.call(t["rail_width"]) / 2
keepout = um.call(t["rail_keepout"])
fail_input("template pitches must be positive") unless m1_pitch > 0 && m2_pitch > 0 && height > 0

def layer_region(layout, top, l, d)
  li = layout.find_layer(l, d)
  li ? RBA::Region.new(top.begin_shapes_rec(li)).merged : RBA::Region.new
end

check = lambda do |topname, out|
  top = layout.cell(topname)
  m1 = layer_region(layout, top, 8, 0)
  # pin shapes as drawn (not merged): a pin is the 8/2 polygon(s) under its
  # label, so a neighbour's pin that merely touches or overlaps it lends it no sites
  # (looked up near each label: a block holds thousands of pins, and a whole-layer operation per
  # label made the deck quadratic: 394 s CPU on a 1,200-cell block)
  li_pin = layout.find_layer(8, 2)
  li_m1 = layout.find_layer(8, 0)
  near = lambda { |li, box| li ? RBA::Region.new(top.begin_shapes_rec_touching(li, box)) : RBA::Region.new }
  bnd = layer_region(layout, top, 189, 4)
  cell_box = bnd.is_empty? ? top.bbox : bnd.bbox

  # labels (flattened: works on a cell and on a routed block)
  labels = []
  li_txt = layout.find_layer(8, 25)
  if li_txt
    it = top.begin_shapes_rec(li_txt)
    until it.at_end?
      s = it.shape
      if s.is_text?
        tx = s.text.transformed(it.trans)
        labels << { "text" => tx.string, "x" => tx.x, "y" => tx.y }
      end
      it.next
    end
  end
  labels.sort_by! { |l| [l["text"], l["x"], l["y"]] }

  # rail keep-out bands: rails centred on every multiple of the row height
  # that the cell spans (a cell: VSS at 0, VDD at height; a block: every row)
  bands = RBA::Region.new
  x1 = cell_box.left - um.call(1); x2 = cell_box.right + um.call(1)
  k0 = (cell_box.bottom.to_f / height).floor
  k1 = (cell_box.top.to_f / height).ceil
  (k0..k1).each do |k|
    yr = k * height
    bands.insert(RBA::Box.new(x1, yr + rail_half, x2, yr + rail_half + keepout))
    bands.insert(RBA::Box.new(x1, yr - rail_half - keepout, x2, yr - rail_half))
  end
  bands.merge

  f = lambda { |v| (v * dbu).round(4) }
  box_um = lambda { |b| [f.call(b.left), f.call(b.bottom), f.call(b.right), f.call(b.top)] }

  # enclosure boxes: (wire along x) and (wire along y)
  hx = via / 2 + enc_along; hy = via / 2 + enc_across
  orients = { "h" => [hx, hy], "v" => [hy, hx] }
  hv = via / 2

  pins = []
  errors = []
  probe_box = lambda { |l| RBA::Box.new(l["x"] - 1, l["y"] - 1, l["x"] + 1, l["y"] + 1) }
  # PIN.b at once: the Metal1 carrying any signal pin, against the bands; only if that meets a band
  # is each pin's own wire looked for (the whole-layer step below)
  signal_probes = RBA::Region.new
  labels.each { |l| signal_probes.insert(probe_box.call(l)) unless SUPPLY.include?(l["text"]) }
  all_pins = li_pin ? RBA::Region.new(top.begin_shapes_rec(li_pin)) : RBA::Region.new
  all_pins.merged_semantics = false
  any_band_hit = !(m1.interacting(all_pins.interacting(signal_probes)) & bands).is_empty?
  labels.each do |lab|
    next if SUPPLY.include?(lab["text"])
    name = lab["text"]
    pt = RBA::Point.new(lab["x"], lab["y"])
    probe = RBA::Region.new(probe_box.call(lab))
    m1pin = near.call(li_pin, probe.bbox)
    m1pin.merged_semantics = false
    entry = { "pin" => name, "label" => [f.call(pt.x), f.call(pt.y)], "sites" => [], "count" => 0, "errors" => [] }
    add_err = lambda do |rule, msg, where|
      e = { "rule" => rule, "pin" => name, "message" => msg, "where" => where }
      entry["errors"] << e
      errors << e
    end
    shape = m1pin.interacting(probe)
    shape.merged_semantics = true
    shape = shape.merged
    if shape.is_empty?
      add_err.call("PIN.c", "label #{name} at (#{f.call(pt.x)}, #{f.call(pt.y)}) is not on a Metal1.pin (8/2) shape",
                   [f.call(pt.x), f.call(pt.y)])
      pins << entry
      next
    end
    entry["pin_shapes"] = shape.each.map { |p| box_um.call(p.bbox) }
    m1_here = near.call(li_m1, shape.bbox)     # every Metal1 shape that can overlap the pin
    uncovered = shape - m1_here
    unless uncovered.is_empty?
      add_err.call("PIN.d", "Metal1.pin of #{name} not covered by Metal1 drawing at #{box_um.call(uncovered.bbox)}",
                   box_um.call(uncovered.bbox))
    end
    pin_m1 = shape & m1_here
    # PIN.b: the Metal1 drawing that carries the pin, against the keep-out bands
    hit = any_band_hit ? m1.interacting(shape) & bands : RBA::Region.new
    unless hit.is_empty?
      add_err.call("PIN.b", "Metal1 of #{name} enters a rail keep-out band at #{box_um.call(hit.bbox)}" \
                   " (rail edge .. +#{t['rail_keepout']} um)", box_um.call(hit.bbox))
    end
    # PIN.a: on-grid Via1 sites
    bb = pin_m1.bbox
    unless pin_m1.is_empty?
      kx0 = ((bb.left - m2_off).to_f / m2_pitch).ceil; kx1 = ((bb.right - m2_off).to_f / m2_pitch).floor
      ky0 = ((bb.bottom - m1_off).to_f / m1_pitch).ceil; ky1 = ((bb.top - m1_off).to_f / m1_pitch).floor
      (ky0..ky1).each do |ky|
        y = m1_off + ky * m1_pitch
        (kx0..kx1).each do |kx|
          x = m2_off + kx * m2_pitch
          vbox = RBA::Box.new(x - hv, y - hv, x + hv, y + hv)
          next unless cell_box.contains?(vbox.p1) && cell_box.contains?(vbox.p2)
          ok = orients.select do |_, (ax, ay)|
            (RBA::Region.new(RBA::Box.new(x - ax, y - ay, x + ax, y + ay)) - pin_m1).is_empty?
          end.keys
          next if ok.empty?
          entry["sites"] << { "x" => f.call(x), "y" => f.call(y), "m2_track" => kx, "m1_track" => ky, "enc" => ok }
        end
      end
    end
    entry["count"] = entry["sites"].size
    if entry["count"] < MIN_SITES
      add_err.call("PIN.a", "#{name} has #{entry['count']} on-grid Via1 site(s), needs #{MIN_SITES}" \
                   " (Metal2 x = #{t['m2_offset']} + k*#{t['m2_pitch']}, Metal1 y = #{t['m1_offset']} + k*#{t['m1_pitch']})",
                   box_um.call(bb.empty? ? RBA::Box.new(pt, pt) : bb))
    end
    pins << entry
  end

  result = {
    "input" => $input, "topcell" => topname, "cell_box" => box_um.call(cell_box),
    "min_sites" => MIN_SITES, "signal_pins" => pins.size,
    "pins" => pins, "errors" => errors, "pass" => errors.empty?
  }

  # marker database beside the JSON
  rdb = RBA::ReportDatabase.new("zicel pins")
  rdb.top_cell_name = topname
  rdb.generator = "decks/pins.rb"
  rcell = rdb.create_cell(topname)
  cats = {}
  errors.each do |e|
    cat = (cats[e["rule"]] ||= rdb.create_category(e["rule"]))
    w = e["where"]
    item = rdb.create_item(rcell.rdb_id, cat.rdb_id)
    if w.size == 4
      item.add_value(RBA::DBox.new(w[0], w[1], w[2], w[3]))
    else
      item.add_value(RBA::DBox.new(w[0] - 0.05, w[1] - 0.05, w[0] + 0.05, w[1] + 0.05))
    end
    item.add_value("#{e['pin']}: #{e['message']}")
  end
  lyrdb = out.sub(/\.json\z/, "") + ".lyrdb"
  rdb.save(lyrdb)
  result["lyrdb"] = lyrdb

  tmp = out + ".tmp"
  File.write(tmp, JSON.pretty_generate(result))
  File.rename(tmp, out)
  errors.empty?
end

passed = tops.zip(outs).map { |n, o| check.call(n, o) }
exit(passed.all? ? 0 : 1)
