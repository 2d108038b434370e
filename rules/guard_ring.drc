TOLERANCE = 0.005  # um, one grid step

# SG13G2 layers, numbered as in the kit's KLayout DRC deck
ACTIV = [1, 0]
GATPOLY = [5, 0]
NSD_BLOCK = [7, 21]
PSD = [14, 0]
NWELL = [31, 0]

def finish(findings, failed)
  findings.each { |line| puts line }
  if failed.empty?
    puts "guard_ring: PASS"
  else
    puts "guard_ring: FAIL #{failed.uniq.join(', ')}"
  end
  $stdout.flush
  exit(failed.empty? ? 0 : 1)
end

def cannot_run(reason)
  puts "guard_ring: FAIL cannot run, #{reason}"
  $stdout.flush
  exit 2
end

def where(box, scale)
  format("(%.3f, %.3f) um", box.center.x * scale, box.center.y * scale)
end

# Two boxes match when every edge agrees within the tolerance.
def matches(box, left, bottom, right, top, limit)
  (box.left - left).abs <= limit && (box.right - right).abs <= limit &&
    (box.bottom - bottom).abs <= limit && (box.top - top).abs <= limit
end

# Gates whose y extents overlap, directly or through a neighbour, form one row.
def rows_of(boxes)
  rows = []
  boxes.sort_by { |box| [box.bottom, box.left] }.each do |box|
    if rows.empty? || box.bottom >= rows.last[:top]
      rows << { top: box.top, gates: [box] }
    else
      rows.last[:top] = [rows.last[:top], box.top].max
      rows.last[:gates] << box
    end
  end
  rows.map { |row| row[:gates].sort_by { |box| [box.left, box.bottom] } }
end

begin
  # INPUT
  cannot_run("no input given (-rd input=FILE.gds)") if $input.nil? || $input.to_s.empty?
  cannot_run("cannot read #{$input}") unless File.file?($input) && File.readable?($input)
  layout = RBA::Layout.new
  begin
    layout.read($input)
  rescue => error
    cannot_run("#{$input} is not a readable layout (#{error.message.lines.first.strip})")
  end
  if $cell.nil? || $cell.to_s.empty?
    tops = layout.top_cells
    cannot_run("#{$input} has #{tops.size} top cells, name one with -rd cell=NAME") unless tops.size == 1
    cell_name = tops.first.name
  else
    cell_name = $cell.to_s
    cannot_run("#{$input} has no cell #{cell_name}") unless layout.has_cell?(cell_name)
  end

  source($input, cell_name)
  flat
  verbose(false)

  activ = input(*ACTIV)
  gatpoly = input(*GATPOLY)
  nsd_block = input(*NSD_BLOCK)
  psd = input(*PSD)
  nwell = input(*NWELL)

  # DERIVED LAYERS
  ntap = activ.not(psd.join(nsd_block)).and(nwell)
  gates = activ.and(psd).and(nwell).and(gatpoly)

  # The four active fingers of the pair sit on one GatPoly bar (PB), while each dummy has
  # its own short poly tying its gate to its drain. A dummy is therefore a gate whose
  # merged GatPoly polygon holds no other gate.
  shared_poly = gatpoly.interacting(gates, 2)
  dummies = gates.not_interacting(shared_poly)

  # A closed ring of merged ntap has a hole, and a ring with any gap has none.
  ring_holes = ntap.holes
  open_gates = gates.not_inside(ring_holes)

  cannot_run("no ntap in #{cell_name}") if ntap.data.is_empty?
  cannot_run("no PMOS gates in #{cell_name}") if gates.data.is_empty?

  scale = layout.dbu
  limit = (TOLERANCE / scale).round
  findings = []
  failed = []

  # RING
  if ring_holes.data.is_empty?
    findings << "ring: no closed ntap ring in #{cell_name}, its ntap has no hole"
  end
  open_gates.data.each do |gate|
    findings << "ring: gate at #{where(gate.bbox, scale)} is not enclosed by a closed ntap ring"
    failed << "ring open"
  end

  # ROWS
  dummy_boxes = dummies.data.each.map(&:bbox)
  boxes = gates.data.each.map(&:bbox)
  rows = rows_of(boxes)
  puts "guard_ring: #{cell_name} has #{boxes.size} PMOS gates in #{rows.size} " \
       "#{rows.size == 1 ? 'row' : 'rows'}, #{dummy_boxes.size} of them dummies"
  rows.each do |row|
    ends = [row.first, row.last].uniq
    ends.each do |gate|
      next if dummy_boxes.include?(gate)
      findings << "row: end gate at #{where(gate, scale)} is not a dummy"
      failed << "end device not a dummy"
    end

    # The mirror of a box about the row's centre, with the doubled centre in database
    # units so that a centre on a half step stays exact.
    doubled = row.map(&:left).min + row.map(&:right).max
    row.each do |gate|
      dummy = dummy_boxes.include?(gate)
      mirror = row.find do |other|
        matches(other, doubled - gate.right, gate.bottom, doubled - gate.left, gate.top, limit) &&
          dummy_boxes.include?(other) == dummy
      end
      next if mirror
      findings << format("row: %s at %s has no mirror %s about x = %.4f um within %.3f um",
                         dummy ? "dummy" : "gate", where(gate, scale), dummy ? "dummy" : "gate",
                         doubled * scale / 2, TOLERANCE)
      failed << "row not symmetric"
    end
  end

  finish(findings, failed)
rescue => error
  cannot_run(error.message.lines.first.to_s.strip)
end
