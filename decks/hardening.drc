# frozen_string_literal: true

# ----------------------------------------------------------------------------
# hardening.drc    hardening rules of the uvring cells
# ----------------------------------------------------------------------------
#
# klayout -b -r decks/hardening.drc -rd input=GDS -rd cell=CELL -rd report=LYRDB
#     [-rd table=tech/hardening.csv] [-rd pairs=tech/pairs.csv] [-rd summary=TXT] [-rd devices=0]
#     [-rd figures=0]

require 'csv'

def stop(message)
  $stderr.puts("hardening: #{message}")
  $stderr.flush
  exit(2)
end

# ----------------------------------------------------------------------------
# Options
# ----------------------------------------------------------------------------

stop('no input given (-rd input=GDS)') if $input.to_s.empty?
stop('no cell given (-rd cell=CELL)') if $cell.to_s.empty?
stop('no report given (-rd report=LYRDB)') if $report.to_s.empty?
INPUT   = $input
CELL    = $cell
REPORT  = $report
TABLE   = $table.to_s.empty? ? 'tech/hardening.csv' : $table
PAIRS   = $pairs.to_s.empty? ? 'tech/pairs.csv' : $pairs
SUMMARY = $summary.to_s.empty? ? REPORT.sub(/\.lyrdb\z/, '') + '.txt' : $summary
DEVICES = $devices.to_s != '0'
REACHES = $figures.to_s != '0'

# ----------------------------------------------------------------------------
# Hardening table
# ----------------------------------------------------------------------------

UNITS = {
  'ring.closed'   => '-',
  'ring.width'    => 'um',
  'ring.tie'      => 'count',
  'ring.own'      => 'count',
  'G0'            => 'um',
  'tap.reach'     => 'um',
  'drain.spacing' => 'um'
}.freeze

def table_value(name, text, unit)
  case unit
  when '-'
    return '-' if text == '-'
  when 'um'
    return (text.to_f * 1000).round if text =~ /\A[0-9]+(\.[0-9]+)?\z/ && text.to_f > 0
  when 'count'
    return text.to_i if text =~ /\A[0-9]+\z/ && text.to_i >= 1
  end
  stop("#{TABLE}: #{name}: value '#{text}' is not understood for unit #{unit}")
end

def read_table(path)
  stop("cannot read the hardening table #{path}") unless File.file?(path)
  lines = File.readlines(path).reject { |line| line.start_with?('#') || line.strip.empty? }
  begin
    rows = CSV.parse(lines.join, headers: true)
  rescue CSV::MalformedCSVError => error
    stop("#{path}: #{error.message}")
  end
  stop("#{path}: header is not name,value,unit,reason") unless rows.headers == %w[name value unit reason]
  values = {}
  rows.each do |row|
    name, text, unit = row['name'], row['value'].to_s.strip, row['unit'].to_s.strip
    stop("#{path}: unknown rule #{name}") unless UNITS.key?(name)
    stop("#{path}: rule #{name} given twice") if values.key?(name)
    stop("#{path}: #{name}: unknown unit '#{unit}', #{UNITS[name]} expected") unless unit == UNITS[name]
    values[name] = table_value(name, text, unit)
  end
  missing = UNITS.keys - values.keys
  stop("#{path}: missing rows #{missing.join(', ')}") unless missing.empty?
  values
end

RULE = read_table(TABLE)

# the cell's node pairs whose drains must stand apart: [first, second, nm]
def read_pairs(path, cell)
  stop("cannot read the pair table #{path}") unless File.file?(path)
  lines = File.readlines(path).reject { |line| line.start_with?('#') || line.strip.empty? }
  begin
    rows = CSV.parse(lines.join, headers: true)
  rescue CSV::MalformedCSVError => error
    stop("#{path}: #{error.message}")
  end
  stop("#{path}: header is not cell,first,second,value,unit,reason") unless rows.headers == %w[cell first second value unit reason]
  rows.select { |row| row['cell'] == cell }.map do |row|
    stop("#{path}: #{row['first']}, #{row['second']}: unit '#{row['unit']}', um expected") unless row['unit'] == 'um'
    [row['first'], row['second'], table_value("#{row['first']} #{row['second']}", row['value'].to_s.strip, 'um')]
  end
end

PAIR = read_pairs(PAIRS, CELL)

# ----------------------------------------------------------------------------
# Layers
# ----------------------------------------------------------------------------

stop("cannot read #{INPUT}") unless File.file?(INPUT)
begin
  source(INPUT, CELL)
rescue StandardError => error
  stop("#{INPUT}: #{error.message}")
end
stop("#{INPUT} has no cell #{CELL}") unless source.layout.cell(CELL)
flat

activ_l = input(1, 0)
poly_l  = input(5, 0)
cont_l  = input(6, 0)
m1_l    = input(8, 0)
via1_l  = input(19, 0)
m2_l    = input(10, 0)
via2_l  = input(29, 0)
m3_l    = input(30, 0)
psd_l   = input(14, 0)
nwell_l = input(31, 0)
sd_l    = activ_l.interacting(poly_l) - poly_l
tap_l   = activ_l.not_interacting(poly_l)

# nets from the deck's own connectivity
connect(sd_l, cont_l)
connect(tap_l, cont_l)
connect(cont_l, m1_l)
connect(m1_l, via1_l)
connect(via1_l, m2_l)
connect(m2_l, via2_l)
connect(via2_l, m3_l)
connect(m1_l, labels(8, 25))
connect(m1_l, labels(63, 0))
connect(m2_l, labels(10, 25))
netlist

activ = activ_l.data.merged
poly  = poly_l.data.merged
cont  = cont_l.data.merged
psd   = psd_l.data.merged
nwell = nwell_l.data.merged

tap  = activ.not_interacting(poly)
mos  = activ.interacting(poly)
ptap = (tap & psd) - nwell
ntap = (tap & nwell) - psd
nmos = mos.not_interacting(nwell)
pmos = mos.interacting(nwell)
nsd  = sd_l.data.merged & nmos
psdf = sd_l.data.merged & pmos

# drains: source or drain diffusion on a net other than the rails, tagged by net; tap Activ
# on each rail's net, where a net that carries both rail labels is neither
drains = RBA::Region.new
railed = { 'VDD' => RBA::Region.new, 'VSS' => RBA::Region.new }
l2n = l2n_data
circuit = l2n.netlist.top_circuit
circuit&.each_net do |net|
  if railed.key?(net.name.to_s)
    railed[net.name.to_s] += l2n.shapes_of_net(net, tap_l.data, true)
    next
  end
  l2n.shapes_of_net(net, sd_l.data, true).each do |polygon|
    drains.insert(RBA::PolygonWithProperties.new(polygon, { 1 => net.cluster_id }))
  end
end
ndrain = drains & nmos
pdrain = drains & pmos

# diffusion of each node that the pair table names, by the node's label
named = {}
PAIR.each do |first, second, _|
  [first, second].each do |node|
    next if named.key?(node)
    net = circuit&.net_by_name(node)
    stop("#{CELL}: the pair table names node #{node}, which no label in the layout names") unless net
    named[node] = l2n.shapes_of_net(net, sd_l.data, true).merged
    stop("#{CELL}: node #{node} of the pair table has no diffusion") if named[node].is_empty?
  end
end

if !DEVICES
  stop("#{CELL} is given as a cell without devices but holds MOS diffusion") unless mos.is_empty?
else
  stop("#{CELL}: no MOS diffusion in a layout given as a cell with devices") if mos.is_empty?
  stop("#{CELL}: no ring (no tap Activ) in a layout with devices") if ptap.is_empty? && ntap.is_empty?
  stop("#{CELL}: no drain (diffusion off VDD and VSS) in a layout with devices") if drains.is_empty?
end

# ----------------------------------------------------------------------------
# Measurements
# ----------------------------------------------------------------------------

# an inscribed polygon never reaches past the circle, so a covered point is within r
def disk(radius)
  points = (0...128).map do |k|
    angle = 2 * Math::PI * k / 128
    RBA::Point.new((radius * Math.cos(angle)).truncate, (radius * Math.sin(angle)).truncate)
  end
  RBA::Polygon.new(points)
end

# contacts sorted into square buckets, so that those near a piece are found without running
# over every contact of a large layout
class Buckets
  def initialize(contacts, size)
    @size = size
    @cells = Hash.new { |hash, key| hash[key] = [] }
    contacts.each.each_with_index do |polygon, k|
      box = polygon.bbox
      (box.left.div(size)..box.right.div(size)).each do |i|
        (box.bottom.div(size)..box.top.div(size)).each { |j| @cells[[i, j]] << [k, polygon] }
      end
    end
  end

  # the contacts whose boxes meet the box grown by radius, a square that holds every disk
  # around the box
  def around(box, radius)
    reach = box.enlarged(radius, radius)
    found = {}
    (reach.left.div(@size)..reach.right.div(@size)).each do |i|
      (reach.bottom.div(@size)..reach.top.div(@size)).each do |j|
        @cells.fetch([i, j], []).each { |k, polygon| found[k] = polygon if polygon.bbox.overlaps?(reach) }
      end
    end
    region = RBA::Region.new
    found.each_value { |polygon| region.insert(polygon) }
    region
  end
end

# contacts that can reach a piece: a square sizing holds every disk around it
def near(piece, contacts, radius)
  return contacts.around(piece.bbox, radius) if contacts.is_a?(Buckets)
  contacts.interacting(piece.sized(radius, radius, 5))
end

def uncovered_piece(piece, contacts, radius)
  close = near(piece, contacts, radius)
  close.is_empty? ? piece.dup : piece - close.minkowski_sum(disk(radius))
end

# a piece and the contacts near it, moved to the origin: cells repeated in an array give
# the same key, so each distinct neighbourhood is measured once
def neighbourhood(piece, contacts, radius)
  close = near(piece, contacts, radius)
  box = piece.bbox
  shift = RBA::Trans.new(-box.left, -box.bottom)
  key = piece.transformed(shift).each.map(&:to_s).sort.join(';') + '|' +
        close.transformed(shift).each.map(&:to_s).sort.join(';')
  [key, close, shift]
end

def uncovered(diffusion, contacts, radius)
  result = RBA::Region.new
  known = {}
  contacts = Buckets.new(contacts, 2 * radius)
  diffusion.each do |polygon|
    piece = RBA::Region.new(polygon)
    key, close, shift = neighbourhood(piece, contacts, radius)
    known[key] ||= uncovered_piece(piece.transformed(shift), close.transformed(shift), radius)
    result.insert(known[key].transformed(shift.inverted))
  end
  result
end

# largest distance from one piece to its nearest contact edge, to 1 nm, above a known floor
def piece_reach(piece, contacts, floor, limit)
  return Float::INFINITY unless uncovered_piece(piece, contacts, limit).is_empty?
  return floor if uncovered_piece(piece, contacts, floor).is_empty?
  low, high = floor, limit
  while high - low > 1
    middle = (low + high) / 2
    rest = uncovered_piece(piece, contacts, middle)
    if rest.is_empty?
      high = middle
    else
      low = middle
      piece = rest
    end
  end
  high
end

# largest distance from the diffusion to its nearest contact edge, piece by piece
def worst_reach(diffusion, contacts, limit)
  return nil if diffusion.is_empty?
  worst = 0
  known = {}
  diffusion.each do |polygon|
    piece = RBA::Region.new(polygon)
    key, close, shift = neighbourhood(piece, contacts, limit)
    known[key] ||= piece_reach(piece.transformed(shift), close.transformed(shift), 0, limit)
    # past the rule, search on to four times it with the contacts that far away
    known[key] = piece_reach(piece, near(piece, contacts, 4 * limit), limit, 4 * limit) if known[key] == Float::INFINITY
    worst = [worst, known[key]].max
  end
  worst
end

# least distance of the pairs a check finds, searching out from twice the rule up to far
def least(limit, far = FAR)
  distance = 2 * limit
  loop do
    pairs = yield(distance)
    return pairs.each.map(&:distance).min unless pairs.is_empty?
    return nil if distance >= far
    distance *= 2
  end
end

def other_islands(pairs, islands)
  kept = RBA::EdgePairs.new
  pairs.each do |pair|
    kept.insert(pair) unless RBA::Region.new(pair.polygon(0)).not_inside(islands).is_empty?
  end
  kept
end

def spacing_pairs(drains, islands, distance)
  pairs = drains.space_check(distance, false, RBA::Region::Euclidian, nil, nil, nil, true,
                             RBA::Region::NoOppositeFilter, RBA::Region::NoRectFilter, false,
                             RBA::Region::DifferentPropertiesConstraint)
  other_islands(pairs, islands)
end

FAR = 20_000

# ----------------------------------------------------------------------------
# Rules
# ----------------------------------------------------------------------------

markers = {}

# ring.closed: every MOS island in a hole of a loop of the opposite tap type
markers['ring.closed'] = nmos.not_inside(ptap.holes) + pmos.not_inside(ntap.holes)

# ring.width: tap Activ at least the ring width
markers['ring.width'] = (ptap + ntap).width_check(RULE['ring.width'])

# contacts that tie a ring: on ptap that reaches VSS or on ntap that reaches VDD through the
# connectivity, whatever the Metal1 above each contact joins; a floating tap island or a ring
# on the other rail ties nothing
ncontacts = cont.inside(ptap & railed['VSS'].merged)
pcontacts = cont.inside(ntap & railed['VDD'].merged)

# ring.tie: tying contacts within a ring width of each hole, measured Euclidean,
# so that a contact of the next hole's segment beyond a corner does not count; each hole
# grown by the ring width is kept apart from its neighbours', and a contact on the ring that
# touches it lies within the ring width of the hole
tie = RBA::Region.new
tie.merged_semantics = false
[[ptap, ncontacts], [ntap, pcontacts]].each do |ring, contacts|
  bands = RBA::Region.new
  bands.merged_semantics = false
  grown = {}
  ring.holes.each do |hole|
    box = hole.bbox
    shift = RBA::Trans.new(-box.left, -box.bottom)
    local = hole.transformed(shift)
    grown[local.to_s] ||= local.minkowski_sum(disk(RULE['ring.width']), false)
    bands.insert(grown[local.to_s].transformed(shift.inverted))
  end
  tie += bands.not_interacting(contacts)
  tie += bands.interacting(contacts, 1, RULE['ring.tie'] - 1) if RULE['ring.tie'] > 1
end
markers['ring.tie'] = tie

# ring.own: the devices in each hole, a device being the MOS islands that one connected
# GatPoly region crosses; an empty hole is allowed
gates = poly.interacting(mos)
markers['ring.own'] = ptap.holes.interacting(gates, RULE['ring.own'] + 1) + ntap.holes.interacting(gates, RULE['ring.own'] + 1)

# G0: drain diffusion to tap Activ of the opposite type
markers['G0'] = ndrain.separation_check(ptap, RULE['G0']) + pdrain.separation_check(ntap, RULE['G0'])

# tap.reach: every point of source and drain diffusion within reach of a tying contact of its own well
markers['tap.reach'] = uncovered(nsd, ncontacts, RULE['tap.reach']) + uncovered(psdf, pcontacts, RULE['tap.reach'])

# drain.spacing: drains of different nets on different islands
markers['drain.spacing'] = spacing_pairs(drains, mos, RULE['drain.spacing'])

# pair.spacing: the drains of each pair of the cell's rows in the pair table at least the
# row's spacing apart; a cell without rows has no such rule
unless PAIR.empty?
  markers['pair.spacing'] = PAIR.map { |first, second, value| named[first].separation_check(named[second], value) }
                                .reduce(RBA::EdgePairs.new, :+)
end

figures = {
  'tap.reach.nmos'      => REACHES ? worst_reach(nsd, ncontacts, RULE['tap.reach']) : :skipped,
  'tap.reach.pmos'      => REACHES ? worst_reach(psdf, pcontacts, RULE['tap.reach']) : :skipped,
  'G0.least'            => [least(RULE['G0']) { |d| ndrain.separation_check(ptap, d) },
                            least(RULE['G0']) { |d| pdrain.separation_check(ntap, d) }].compact.min,
  'drain.spacing.least' => least(RULE['drain.spacing']) { |d| spacing_pairs(drains, mos, d) }
}
PAIR.each do |first, second, value|
  span = (named[first] + named[second]).bbox
  figures["pair.#{first}.#{second}"] = least(value, span.width + span.height) { |d| named[first].separation_check(named[second], d) }
end

# ----------------------------------------------------------------------------
# Report and summary
# ----------------------------------------------------------------------------

def shown(value)
  return 'skipped' if value == :skipped
  return 'none' if value.nil?
  return 'over' if value == Float::INFINITY
  format('%.3f', value / 1000.0)
end

rdb = RBA::ReportDatabase.new('uvring hardening')
rdb.original_file = INPUT
rdb.top_cell_name = CELL
rdb_cell = rdb.create_cell(CELL)
trans = RBA::CplxTrans.new(source.layout.dbu)
lines = ["cell #{CELL}"]
markers.each do |rule, shapes|
  category = rdb.create_category(rule)
  category.description = RULE.key?(rule) ? "#{rule}: #{RULE[rule] == '-' ? 'closed' : RULE[rule]} (#{UNITS[rule]})" : "#{rule}: from #{PAIRS}"
  rdb.create_items(rdb_cell.rdb_id, category.rdb_id, trans, shapes) unless shapes.is_empty?
  lines << "rule #{rule} #{shapes.count}"
end
category = rdb.create_category('figures')
figures.each do |name, value|
  item = rdb.create_item(rdb_cell.rdb_id, category.rdb_id)
  item.add_value("#{name} #{shown(value)} um")
  lines << "figure #{name} #{shown(value)}"
end
rdb.save(REPORT)
File.write(SUMMARY, lines.join("\n") + "\n")
puts lines.map { |line| "hardening: #{line}" }

first = markers.find { |_, shapes| !shapes.is_empty? }
if first
  $stderr.puts("hardening: #{CELL}: #{first[1].count} markers in #{first[0]}")
  $stderr.flush
  exit(1)
end
