// Cell generation from source, placement and routing
#include "oxtrel/generator.hpp"

#include <algorithm>
#include <map>
#include <set>
#include <tuple>

#include "oxtrel/placer.hpp"
#include "oxtrel/router.hpp"

namespace oxtrel {

namespace {

struct Builder {
  const CellSpec& spec;
  const Rules& rules;
  Shapes out;
  Box strap;            // clock pin's strap, empty when the cell has no clock pin
  std::string strap_net;

  void add(const std::string& layer, Box box, const std::string& net = "") {
    out.rects.push_back({layer, box, net});
  }

  // Rails, wells, implants and markers of the row template
  void template_shapes(Coord width) {
    Coord h = rules.length("height");
    Coord rail = rules.length("rail_width") / 2;
    auto band = [&](const char* key) { return rules.range(key); };
    add("prBoundary", {0, 0, width, h});
    add("DigiBnd", {0, band("digibnd_y").first, width, band("digibnd_y").second});
    add("ThickGateOx", {0, band("thickgateox_y").first, width, band("thickgateox_y").second});
    add("NWell", {0, band("nwell_y").first, width, band("nwell_y").second});
    add("pSD", {0, band("psd_y").first, width, band("psd_y").second});
    add("Metal1", {0, -rail, width, rail}, spec.ground_net());
    add("Metal1", {0, h - rail, width, h + rail}, spec.power_net());
  }

  // A row of contacts centred in [x0, x1] x [y0, y1]
  void contacts(Coord cx0, Coord cx1, Coord cy0, Coord cy1, bool along_x) {
    Coord a = rules.rule("Cnt.a"), b = rules.rule("Cnt.b");
    Coord span = along_x ? cx1 - cx0 : cy1 - cy0;
    Coord n = (span + b) / (a + b);
    if (n < 1) throw Error("no room for a contact in cell " + spec.name);
    Coord used = n * a + (n - 1) * b;
    Coord start = (along_x ? cx0 : cy0) + (span - used) / 2;
    start -= start % rules.grid();
    for (Coord k = 0; k < n; ++k) {
      Coord s = start + k * (a + b);
      if (along_x) add("Cont", {s, (cy0 + cy1) / 2 - a / 2, s + a, (cy0 + cy1) / 2 + a / 2});
      else add("Cont", {(cx0 + cx1) / 2 - a / 2, s, (cx0 + cx1) / 2 + a / 2, s + a});
    }
  }

  void tap_cell() {
    int sites = spec.sites > 0 ? spec.sites : rules.count("tap_sites");
    Coord width = rules.length("site_width") * sites;
    template_shapes(width);
    auto tie = rules.lengths("tie_size");
    Coord h = rules.length("height"), site = rules.length("site_width");
    Coord enclosure = rules.rule("Cnt.c");
    if (tie.size() != 2) throw Error("template.tie_size must be [x, y]");

    // Ties of TAPs in rows that share a rail, a whole number of sites apart, coincide, abut or keep Act.b
    Coord x0 = (width - tie[0]) / 2;
    if (tie[0] > site || (tie[0] < site && site - tie[0] < rules.rule("Act.b")) || x0 % site != 0)
      throw Error("ties of neighbouring rows would crowd each other");
    if (double(tie[0]) * double(tie[1]) < rules.area_rule("Act.d") * double(rules.dbu_per_um() * rules.dbu_per_um()))
      throw Error("ties are under the minimum Activ area");
    if (x0 < rules.length("tie_inset")) throw Error("ties do not fit in cell " + spec.name);
    auto psd = rules.range("tap_psd_y");
    add("pSD", {0, psd.first, width, psd.second});
    for (Coord y : {Coord(0), h}) {
      Box activ{x0, y - tie[1] / 2, x0 + tie[0], y + tie[1] / 2};
      add("Activ", activ);
      contacts(activ.x0 + enclosure, activ.x1 - enclosure, activ.y0 + enclosure, activ.y1 - enclosure, true);
    }
    out.width = width;
  }

  void filler_cell() {
    if (spec.sites <= 0) throw Error("filler " + spec.name + " needs a number of sites");
    Coord width = rules.length("site_width") * spec.sites;
    template_shapes(width);
    out.width = width;
  }

  void logic_cell(const Placement& pl);
  void one_row_devices(const Placement& pl, std::vector<Rect>& fixed);
  void extend_straps(std::vector<Rect>& fixed);
  void clock_strap(const Placement& pl, std::vector<Rect>& fixed);
  std::vector<Box> strap_landings() const;
  void finish();
};

void Builder::logic_cell(const Placement& pl) {
  Coord pitch = rules.length("metal2_pitch");
  Coord width = pitch * pl.columns;
  if (width > rules.length("cell_width_max")) throw Error("cell " + spec.name + " is wider than the template allows");
  template_shapes(width);
  out.width = width;
  out.devices = int(spec.devices.size());

  Coord h = rules.length("height");
  auto nband = rules.range("nmos_band"), pband = rules.range("pmos_band");
  Coord ca = rules.rule("Cnt.a");
  Coord gy = rules.length("gate_contact_y");
  Coord pad = ca / 2 + rules.rule("Cnt.d");

  // Gate contacts stay clear of both bands
  if (gy - ca / 2 - nband.second < rules.rule("Cnt.e") || pband.first - gy - ca / 2 < rules.rule("Cnt.e") ||
      gy - pad - nband.second < rules.rule("Gat.d") || pband.first - gy - pad < rules.rule("Gat.d"))
    throw Error("gate contacts do not fit between the bands");

  // Rails go to the router with the other fixed Metal1 and come back with it
  std::vector<Rect> fixed;
  for (const auto& r : out.rects)
    if (r.layer == "Metal1") fixed.push_back(r);
  out.rects.erase(std::remove_if(out.rects.begin(), out.rects.end(), [](const Rect& r) { return r.layer == "Metal1"; }),
                  out.rects.end());

  if (pl.tiered) {
    for (auto& r : tier_devices(pl, spec, rules)) {
      if (r.layer == "Metal1") fixed.push_back(r);
      else out.rects.push_back({r.layer, r.box, r.layer == "Cont" || r.layer == "GatPoly" ? "" : r.net});
    }
  } else {
    one_row_devices(pl, fixed);
  }

  clock_strap(pl, fixed);
  extend_straps(fixed);

  // Route every net that has metal
  RouteProblem problem;
  problem.width = width;
  problem.height = h;
  problem.fixed = fixed;
  problem.landings = strap_landings();
  std::set<std::string> seen;
  for (const auto& pin : spec.pins)
    if (pin.use == "signal") problem.pin_nets.insert(pin.name);
  for (const auto& f : fixed)
    if (!seen.count(f.net)) {
      seen.insert(f.net);
      problem.nets.push_back(f.net);
    }
  for (const auto& pin : spec.pins)
    if (pin.use != "power" && pin.use != "ground" && !seen.count(pin.name))
      throw Error("pin " + pin.name + " reaches no device");

  // Route the widest nets first, so that short ones fill in around them
  std::map<std::string, std::pair<Coord, Coord>> span;
  for (const auto& f : fixed) {
    auto it = span.find(f.net);
    if (it == span.end()) span[f.net] = {f.box.x0, f.box.x1};
    else it->second = {std::min(it->second.first, f.box.x0), std::max(it->second.second, f.box.x1)};
  }
  std::stable_sort(problem.nets.begin(), problem.nets.end(), [&](const std::string& a, const std::string& b) {
    return span[a].second - span[a].first > span[b].second - span[b].first;
  });
  RouteResult routed = route(problem, rules);

  for (const auto& f : fixed) out.rects.push_back(f);
  for (const auto& r : routed.rects) out.rects.push_back(r);
  fix_area_and_notches(out.rects, width, rules);
}

// Devices of a placement in one nMOS row
void Builder::one_row_devices(const Placement& pl, std::vector<Rect>& fixed) {
  Coord pitch = rules.length("metal2_pitch"), offset = rules.length("metal2_offset");
  Coord h = rules.length("height");
  auto nband = rules.range("nmos_band"), pband = rules.range("pmos_band");
  Coord ca = rules.rule("Cnt.a"), cc = rules.rule("Cnt.c"), m1c1 = rules.rule("M1.c1");
  Coord edge = ca / 2 + cc;
  Coord gy = rules.length("gate_contact_y");
  Coord pad = ca / 2 + rules.rule("Cnt.d");
  Coord gat_c = rules.rule("Gat.c");
  auto x_of = [&](int c) { return offset + pitch * c; };

  for (const Row* row : {&pl.nmos, &pl.pmos}) {
    bool p = row->pmos;
    const std::string rail_net = p ? spec.power_net() : spec.ground_net();
    const std::string far_rail = p ? spec.ground_net() : spec.power_net();
    auto y_range = [&](Coord w) {
      return p ? std::pair{pband.second - w, pband.second} : std::pair{nband.first, nband.first + w};
    };
    for (int c = 0; c < pl.columns; ++c) {
      const Column& col = row->columns[size_t(c)];
      Coord x = x_of(c);
      if (col.kind == ColumnKind::Gate) {
        const Finger& f = row->fingers[size_t(col.finger)];
        auto [y0, y1] = y_range(f.w);
        // Diffusion from the contact column on each side
        int gate_columns = 1;
        while (c - gate_columns >= 0 && row->columns[size_t(c - gate_columns)].kind == ColumnKind::Diffusion &&
               row->columns[size_t(c - gate_columns)].net.empty())
          ++gate_columns;
        add("Activ", {x_of(c - gate_columns) - edge, y0, x_of(c + gate_columns) + edge, y1});
        // Poly from past the diffusion to the contact pad
        if (p) add("GatPoly", {x - f.l / 2, gy - pad, x + f.l / 2, y1 + gat_c});
        else add("GatPoly", {x - f.l / 2, y0 - gat_c, x + f.l / 2, gy + pad});
      } else if (col.kind == ColumnKind::Diffusion && col.contacted) {
        auto [y0, y1] = y_range(col.w);
        if (col.net == far_rail) throw Error("net " + col.net + " cannot reach its rail from the " + (p ? "pMOS" : "nMOS") + " row");
        size_t first = out.rects.size();
        contacts(x - ca / 2, x + ca / 2, y0 + cc, y1 - cc, false);
        Coord lo = out.rects[first].box.y0, hi = out.rects.back().box.y1;
        Box strap{x - ca / 2 - rules.rule("M1.c"), lo - m1c1, x + ca / 2 + rules.rule("M1.c"), hi + m1c1};
        if (col.net == rail_net) {
          if (p) strap.y1 = h; else strap.y0 = 0;
        }
        fixed.push_back({"Metal1", strap, col.net});
      }
    }
  }

  // One contact per gate column; shared when both rows carry the same net
  for (int c = 0; c < pl.columns; ++c) {
    const Column& n = pl.nmos.columns[size_t(c)];
    const Column& p = pl.pmos.columns[size_t(c)];
    bool ng = n.kind == ColumnKind::Gate, pg = p.kind == ColumnKind::Gate;
    if (!ng && !pg) continue;
    if (ng && pg && n.net != p.net) throw Error("gates of " + n.net + " and " + p.net + " share a poly column");
    std::string net = ng ? n.net : p.net;
    Coord x = x_of(c);

    // A gate on the far rail's net runs its poly across the empty other band to a contact on that rail
    const Row& other = ng ? pl.pmos : pl.nmos;
    auto gate_beside = [&](int d) {
      return c + d >= 0 && c + d < pl.columns && other.columns[size_t(c + d)].kind == ColumnKind::Gate;
    };
    bool to_far_rail = ng != pg && net == (ng ? spec.power_net() : spec.ground_net()) &&
                       other.columns[size_t(c)].kind == ColumnKind::Empty && !gate_beside(-1) && !gate_beside(1);
    if (to_far_rail) {
      const Finger& f = (ng ? pl.nmos : pl.pmos).fingers[size_t((ng ? n : p).finger)];
      // Keep the contact and its pad off a TAP's tie on the rail, in this row or the flipped one
      Coord tie = rules.lengths("tie_size").at(1) / 2;
      Coord keep = std::max(rules.rule("Cnt.e") + ca / 2, rules.rule("Gat.d") + pad);
      Coord cy = ng ? h - tie - keep : tie + keep;
      add("Cont", {x - ca / 2, cy - ca / 2, x + ca / 2, cy + ca / 2});
      add("GatPoly", {x - pad, cy - pad, x + pad, cy + pad});
      if (ng) add("GatPoly", {x - f.l / 2, gy, x + f.l / 2, cy + pad});
      else add("GatPoly", {x - f.l / 2, cy - pad, x + f.l / 2, gy});
      Box tab = ng ? Box{x - ca / 2 - rules.rule("M1.c"), cy - ca / 2 - m1c1, x + ca / 2 + rules.rule("M1.c"), h}
                   : Box{x - ca / 2 - rules.rule("M1.c"), 0, x + ca / 2 + rules.rule("M1.c"), cy + ca / 2 + m1c1};
      fixed.push_back({"Metal1", tab, net});
      continue;
    }
    add("Cont", {x - ca / 2, gy - ca / 2, x + ca / 2, gy + ca / 2});
    add("GatPoly", {x - pad, gy - pad, x + pad, gy + pad});
    fixed.push_back({"Metal1", {x - ca / 2 - rules.rule("M1.c"), gy - ca / 2 - m1c1, x + ca / 2 + rules.rule("M1.c"),
                                gy + ca / 2 + m1c1}, net});
  }

}

// Vertical Metal1 strap of the clock pin on one of its diffusion columns, joined to the contacts there
void Builder::clock_strap(const Placement& pl, std::vector<Rect>& fixed) {
  const PinSpec* clock = nullptr;
  for (const auto& pin : spec.pins)
    if (pin.use == "clock") {
      if (clock) throw Error("pin " + pin.name + " is a second clock pin; a cell has one strap");
      clock = &pin;
    }
  if (!clock) return;

  Coord pitch = rules.length("metal2_pitch"), offset = rules.length("metal2_offset");
  Coord half = (rules.length("phi_pin_width") / 2 + rules.grid() - 1) / rules.grid() * rules.grid();
  auto span = rules.range("phi_pin_y");

  // Columns that hold the net in both rows come first
  std::vector<std::pair<int, int>> columns;
  for (int c = 0; c < pl.columns; ++c) {
    int rows = 0;
    for (const Row* row : {&pl.nmos, &pl.upper, &pl.pmos}) {
      if (row->columns.empty()) continue;
      const Column& col = row->columns[size_t(c)];
      rows += col.kind == ColumnKind::Diffusion && col.contacted && col.net == clock->name;
    }
    if (rows) columns.push_back({-rows, c});
  }
  std::stable_sort(columns.begin(), columns.end());

  for (auto [rows, c] : columns) {
    Coord x = offset + pitch * c;
    Box box{x - half, span.first, x + half, span.second};

    // Reach down and up to the contacts of the net in this column
    std::vector<size_t> joined;
    for (size_t k = 0; k < fixed.size(); ++k) {
      const Rect& r = fixed[k];
      if (r.layer != "Metal1" || r.net != clock->name || r.box.x0 > x || r.box.x1 < x) continue;
      if (r.box.y1 - r.box.y0 <= r.box.x1 - r.box.x0) continue;
      box.y0 = std::min(box.y0, r.box.y0);
      box.y1 = std::max(box.y1, r.box.y1);
      joined.push_back(k);
    }
    bool clear = true;
    for (const auto& r : fixed) {
      if (r.layer != "Metal1" || r.net == clock->name) continue;
      Coord gap = std::min(r.box.width(), r.box.height()) > rules.rule("M1.e.w") ? rules.rule("M1.e") : rules.rule("M1.b");
      if (gap_squared(box, r.box) < double(gap) * double(gap)) clear = false;
    }
    if (!clear) continue;
    for (auto k = joined.rbegin(); k != joined.rend(); ++k) fixed.erase(fixed.begin() + long(*k));
    fixed.push_back({"Metal1", box, clock->name});
    strap = box;
    strap_net = clock->name;
    return;
  }
  throw Error("pin " + clock->name + " has no column where its strap can be drawn");
}

// Metal1 pads of the block's vias on the clock strap, one at each phase track
std::vector<Box> Builder::strap_landings() const {
  std::vector<Box> pads;
  if (strap_net.empty()) return pads;
  Coord x = (strap.x0 + strap.x1) / 2;
  for (Coord y : rules.lengths("phase_tracks")) pads.push_back(via_pad("Metal1", x, y, rules));
  return pads;
}

// Lengthen a strap to a track it nearly reaches, so that no wire leaves a notch
void Builder::extend_straps(std::vector<Rect>& fixed) {
  Coord tpitch = rules.length("metal1_pitch"), h = rules.length("height");
  Coord hw = rules.rule("M1.a") / 2, space = rules.rule("M1.b");
  for (auto& s : fixed) {
    if (s.box.width() > rules.rule("M1.e.w") || s.box.height() <= s.box.width()) continue;
    for (Coord y = 0; y <= h; y += tpitch) {
      Box wire{s.box.x0, y - hw, s.box.x1, y + hw};
      if (s.box.contains((s.box.x0 + s.box.x1) / 2, y)) continue;
      if (gap_squared(wire, s.box) >= double(space) * double(space)) continue;
      Box grown{s.box.x0, std::min(s.box.y0, y - hw), s.box.x1, std::max(s.box.y1, y + hw)};
      bool clear = true;
      for (const auto& o : fixed) {
        if (&o == &s || o.net == s.net) continue;
        Coord gap = std::min(o.box.width(), o.box.height()) > rules.rule("M1.e.w") ? rules.rule("M1.e") : space;
        if (gap_squared(grown, o.box) < double(gap) * double(gap)) clear = false;
      }
      if (clear) s.box = grown;
    }
  }
}

// Metal of a cell as a landing at an access point sees it: each layer's boxes with their spacing. In the
// LEF view the pin's own Metal1 outside its port is an obstruction like any other net's.
struct Landing {
  struct Piece {
    Box box;
    int layer;  // 0 Metal1, 1 Metal2, 2 Via1
    bool own;
  };
  std::vector<Piece> pieces;
  Coord space[3];
  Box pad[3];  // about the origin
  Coord pitch, offset;
  std::vector<Coord> rows;

  Landing(const Shapes& shapes, const std::string& pin, const Rules& rules, bool lef_view)
      : pitch(rules.length("metal2_pitch")), offset(rules.length("metal2_offset")), rows(rules.lengths("access_y")) {
    space[0] = rules.rule("M1.b");
    space[1] = rules.rule("M2.b");
    space[2] = rules.rule("V1.b");
    pad[0] = via_pad("Metal1", 0, 0, rules);
    pad[1] = via_pad("Metal2", 0, 0, rules);
    pad[2] = via_cut(0, 0, rules);
    std::vector<Box> port;
    for (const auto& r : shapes.rects)
      if (r.layer == "Metal1_pin" && r.net == pin) port.push_back(r.box);
    for (const auto& r : shapes.rects) {
      int layer = r.layer == "Metal1" ? 0 : r.layer == "Metal2" ? 1 : r.layer == "Via1" ? 2 : -1;
      if (layer < 0) continue;
      bool own = r.net == pin;
      if (own && lef_view && layer == 0)
        own = std::any_of(port.begin(), port.end(), [&](const Box& b) { return r.box.within(b); });
      pieces.push_back({r.box, layer, own});
    }
  }

  // Access points inside one piece where a landing would not keep its space
  int crowded(const Box& piece, Coord width) const {
    int count = 0;
    for (Coord x = offset; x < width; x += pitch)
      for (Coord y : rows)
        if (piece.contains(x, y) && !clear(x, y)) ++count;
    return count;
  }

  // Whether a Via1 with its pads at the point keeps its space to every other net's metal
  bool clear(Coord x, Coord y) const {
    for (const auto& p : pieces) {
      Box at{x + pad[p.layer].x0, y + pad[p.layer].y0, x + pad[p.layer].x1, y + pad[p.layer].y1};
      if (p.own && p.box.overlaps(at)) continue;
      if (gap_squared(at, p.box) < double(space[p.layer]) * double(space[p.layer])) return false;
    }
    return true;
  }
};

}  // namespace

int crowded_points(const Shapes& shapes, const std::string& pin, const Box& piece, const Rules& rules) {
  return Landing(shapes, pin, rules, false).crowded(piece, shapes.width);
}

int free_access_points(const Shapes& shapes, const std::string& pin, const Rules& rules) {
  // The pin's port where it has one, else all of its Metal1
  bool has_port = std::any_of(shapes.rects.begin(), shapes.rects.end(),
                              [&](const Rect& r) { return r.layer == "Metal1_pin" && r.net == pin; });
  const char* layer = has_port ? "Metal1_pin" : "Metal1";
  std::vector<Box> own;
  for (const auto& r : shapes.rects)
    if (r.layer == layer && r.net == pin) own.push_back(r.box);
  Landing landing(shapes, pin, rules, has_port);
  int free = 0;
  for (Coord x = landing.offset; x < shapes.width; x += landing.pitch)
    for (Coord y : landing.rows) {
      bool on_pin = std::any_of(own.begin(), own.end(), [&](const Box& b) { return b.contains(x, y); });
      if (on_pin) free += landing.clear(x, y);
    }
  return free;
}

// Pins, labels, the access check and a fixed order of the shapes
void Builder::finish() {
  Coord h = out.height;
  auto access_y = rules.lengths("access_y");
  Coord pitch = rules.length("metal2_pitch"), offset = rules.length("metal2_offset");
  std::vector<std::string> labelled;
  for (const auto& pin : spec.pins) {
    out.pins.push_back({pin.name, pin.direction, pin.use});
    labelled.push_back(pin.name);
  }
  for (const auto& net : spec.labelled) labelled.push_back(net);
  std::vector<Rect> extra;
  for (const auto& net : labelled) {
    const PinSpec* pin = spec.pin(net);
    std::vector<Box> metal;
    for (const auto& r : out.rects)
      if (r.layer == "Metal1" && r.net == net) metal.push_back(r.box);
    if (metal.empty()) throw Error("net " + net + " has no Metal1 to label");

    // A clock pin is its strap alone; other metal of its net stays under OBS
    bool is_strap = pin && pin->use == "clock";
    if (is_strap) {
      if (strap_net != net) throw Error("pin " + net + " has no strap");
      for (const auto& r : out.rects)
        if (r.layer == "Metal1" && r.net == net && r.box.x0 == strap.x0 && r.box.x1 == strap.x1 &&
            r.box.y0 <= strap.y0 && strap.y1 <= r.box.y1)
          strap = r.box;
      extra.push_back({"Metal1_pin", strap, net});
      out.labels.push_back({"Metal1_text", (strap.x0 + strap.x1) / 2, (strap.y0 + strap.y1) / 2, net});
      continue;
    }
    // A signal pin's port leaves out any piece where a landing would crowd another net's metal
    if (pin) {
      Landing landing(out, net, rules, false);
      for (const auto& m : metal)
        if (pin->use != "signal" || landing.crowded(m, out.width) == 0) extra.push_back({"Metal1_pin", m, net});
      if (pin->use == "signal" && std::none_of(extra.begin(), extra.end(), [&](const Rect& r) { return r.net == net; }))
        throw Error("pin " + net + " has no piece of metal that a block router can land on");
    }

    // Label at an access point where there is one, else on the first shape
    Coord lx = (metal[0].x0 + metal[0].x1) / 2, ly = (metal[0].y0 + metal[0].y1) / 2;
    if (pin && (pin->use == "power" || pin->use == "ground")) {
      lx = out.width / 2;
      ly = pin->use == "power" ? h : 0;
    } else {
      bool found = false;
      for (Coord x = offset; x < out.width && !found; x += pitch)
        for (Coord y : access_y)
          for (const auto& m : metal)
            if (!found && m.contains(x, y)) { lx = x; ly = y; found = true; }
    }
    out.labels.push_back({"Metal1_text", lx, ly, net});
  }
  for (auto& r : extra) out.rects.push_back(r);

  // The block's vias land on the strap at every phase track, clear of all other metal in the LEF view
  for (const auto& pad : strap_landings())
    for (const auto& r : out.rects)
      if (r.layer == "Metal1" && !(r.net == strap_net && r.box.x0 == strap.x0 && r.box.x1 == strap.x1) &&
          gap_squared(pad, r.box) < double(rules.rule("M1.b")) * double(rules.rule("M1.b")))
        throw Error("pin " + strap_net + " has metal too near a landing on its strap");


  // Join straight runs of one net into single rectangles; Metal1 inside a port joins only Metal1 inside a port,
  // so that the LEF keeps the port clear of its own net's obstructions
  std::map<std::tuple<std::string, std::string, bool>, std::vector<Rect>> runs;
  std::vector<Rect> merged;
  for (const auto& r : out.rects) {
    bool in_port = r.layer == "Metal1" && std::any_of(out.rects.begin(), out.rects.end(), [&](const Rect& q) {
                     return q.layer == "Metal1_pin" && q.net == r.net && r.box.within(q.box);
                   });
    if (r.net.empty()) merged.push_back(r);
    else runs[{r.layer, r.net, in_port}].push_back(r);
  }
  for (auto& [key, group] : runs) {
    for (bool changed = true; changed;) {
      changed = false;
      for (size_t a = 0; a < group.size() && !changed; ++a)
        for (size_t c = a + 1; c < group.size() && !changed; ++c) {
          Box& x = group[a].box;
          const Box& y = group[c].box;
          bool column = x.x0 == y.x0 && x.x1 == y.x1 && x.y0 <= y.y1 && y.y0 <= x.y1;
          bool row = x.y0 == y.y0 && x.y1 == y.y1 && x.x0 <= y.x1 && y.x0 <= x.x1;
          if (!column && !row) continue;
          x = {std::min(x.x0, y.x0), std::min(x.y0, y.y0), std::max(x.x1, y.x1), std::max(x.y1, y.y1)};
          group.erase(group.begin() + long(c));
          changed = true;
        }
    }
    merged.insert(merged.end(), group.begin(), group.end());
  }
  out.rects = merged;

  // Every signal pin keeps two access points that the block router can land on, judged on the shapes written
  for (const auto& pin : spec.pins)
    if (pin.use == "signal" && free_access_points(out, pin.name, rules) < 2)
      throw Error("pin " + pin.name + " keeps fewer than two free access points");

  // Fixed order, so that equal input gives equal bytes
  std::stable_sort(out.rects.begin(), out.rects.end(), [](const Rect& a, const Rect& c) {
    if (a.layer != c.layer) return a.layer < c.layer;
    if (a.box.x0 != c.box.x0) return a.box.x0 < c.box.x0;
    if (a.box.y0 != c.box.y0) return a.box.y0 < c.box.y0;
    if (a.box.x1 != c.box.x1) return a.box.x1 < c.box.x1;
    if (a.box.y1 != c.box.y1) return a.box.y1 < c.box.y1;
    return a.net < c.net;
  });
  out.rects.erase(std::unique(out.rects.begin(), out.rects.end()), out.rects.end());
}

Shapes generate(const CellSpec& spec, const Rules& rules) {
  auto fresh = [&]() {
    Builder b{spec, rules, {}, {}, {}};
    b.out.name = spec.name;
    b.out.kind = spec.kind;
    b.out.height = rules.length("height");
    return b;
  };
  if (spec.kind == "tap" || spec.kind == "fill") {
    Builder b = fresh();
    if (spec.kind == "tap") b.tap_cell();
    else b.filler_cell();
    b.finish();
    return b.out;
  }

  // Try the placements best first; report the best one's failure when none can be wired
  auto placements = place_all(spec, rules);
  std::string first;
  for (const auto& pl : placements) {
    Builder b = fresh();
    try {
      b.logic_cell(pl);
      b.finish();
      return b.out;
    } catch (const Error& e) {
      if (first.empty()) first = e.what();
    }
  }
  if (placements.size() > 1) first += " (in each of " + std::to_string(placements.size()) + " placements)";
  throw Error(first);
}

}  // namespace oxtrel
