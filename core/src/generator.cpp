// Cell generation from source, placement and routing
#include "oxtrel/generator.hpp"

#include <algorithm>
#include <map>
#include <set>

#include "oxtrel/placer.hpp"
#include "oxtrel/router.hpp"

namespace oxtrel {

namespace {

struct Builder {
  const CellSpec& spec;
  const Rules& rules;
  Shapes out;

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

  void logic_cell();
  void extend_straps(std::vector<Rect>& fixed);
};

void Builder::logic_cell() {
  Placement pl = place(spec, rules);
  Coord pitch = rules.length("metal2_pitch"), offset = rules.length("metal2_offset");
  Coord width = pitch * pl.columns;
  if (width > rules.length("cell_width_max")) throw Error("cell " + spec.name + " is wider than the template allows");
  template_shapes(width);
  out.width = width;
  out.devices = int(spec.devices.size());

  Coord h = rules.length("height");
  auto nband = rules.range("nmos_band"), pband = rules.range("pmos_band");
  Coord ca = rules.rule("Cnt.a"), cc = rules.rule("Cnt.c"), m1c1 = rules.rule("M1.c1");
  Coord edge = ca / 2 + cc;
  Coord gy = rules.length("gate_contact_y");
  Coord pad = ca / 2 + rules.rule("Cnt.d");
  Coord gat_c = rules.rule("Gat.c");
  auto x_of = [&](int c) { return offset + pitch * c; };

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
    std::string net = ng ? n.net : p.net;
    Coord x = x_of(c);
    add("Cont", {x - ca / 2, gy - ca / 2, x + ca / 2, gy + ca / 2});
    add("GatPoly", {x - pad, gy - pad, x + pad, gy + pad});
    fixed.push_back({"Metal1", {x - ca / 2 - rules.rule("M1.c"), gy - ca / 2 - m1c1, x + ca / 2 + rules.rule("M1.c"),
                                gy + ca / 2 + m1c1}, net});
  }

  extend_straps(fixed);

  // Route every net that has metal
  RouteProblem problem;
  problem.width = width;
  problem.height = h;
  problem.fixed = fixed;
  std::set<std::string> seen;
  for (const auto& pin : spec.pins) {
    if (pin.use == "power" || pin.use == "ground") continue;
    problem.pin_nets.insert(pin.name);
  }
  for (const auto& f : fixed)
    if (!seen.count(f.net)) {
      seen.insert(f.net);
      problem.nets.push_back(f.net);
    }
  for (const auto& pin : problem.pin_nets)
    if (!seen.count(pin)) throw Error("pin " + pin + " reaches no device");
  RouteResult routed = route(problem, rules);

  for (const auto& f : fixed) out.rects.push_back(f);
  for (const auto& r : routed.rects) out.rects.push_back(r);
  fix_area_and_notches(out.rects, width, rules);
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

}  // namespace

int free_access_points(const Shapes& shapes, const std::string& pin, const Rules& rules) {
  Coord pitch = rules.length("metal2_pitch"), offset = rules.length("metal2_offset");
  auto space = [&](const Rect& r) {
    return r.layer == "Via1" ? rules.rule("V1.b") : r.layer == "Metal2" ? rules.rule("M2.b") : rules.rule("M1.b");
  };
  int free = 0;
  for (Coord x = offset; x < shapes.width; x += pitch)
    for (Coord y : rules.lengths("access_y")) {
      bool on_pin = false;
      for (const auto& r : shapes.rects)
        if (r.layer == "Metal1" && r.net == pin && r.box.contains(x, y)) on_pin = true;
      if (!on_pin) continue;

      // Pads of the landing: Metal1 with its end caps across, Metal2 with its end caps along the track
      Box via = via_cut(x, y, rules), m1 = via_pad("Metal1", x, y, rules), m2 = via_pad("Metal2", x, y, rules);
      bool clear = true;
      for (const auto& r : shapes.rects) {
        const Box* pad = r.layer == "Metal1" ? &m1 : r.layer == "Metal2" ? &m2 : r.layer == "Via1" ? &via : nullptr;
        if (!pad || (r.net == pin && r.box.overlaps(*pad))) continue;
        if (gap_squared(*pad, r.box) < double(space(r)) * double(space(r))) clear = false;
      }
      free += clear;
    }
  return free;
}

Shapes generate(const CellSpec& spec, const Rules& rules) {
  Builder b{spec, rules, {}};
  b.out.name = spec.name;
  b.out.kind = spec.kind;
  b.out.height = rules.length("height");
  if (spec.kind == "tap") b.tap_cell();
  else if (spec.kind == "fill") b.filler_cell();
  else b.logic_cell();

  // Pins and labels on Metal1
  Coord h = b.out.height;
  auto access_y = rules.lengths("access_y");
  Coord pitch = rules.length("metal2_pitch"), offset = rules.length("metal2_offset");
  std::vector<std::string> labelled;
  for (const auto& pin : spec.pins) {
    b.out.pins.push_back({pin.name, pin.direction, pin.use});
    labelled.push_back(pin.name);
  }
  for (const auto& net : spec.labelled) labelled.push_back(net);
  std::vector<Rect> extra;
  for (const auto& net : labelled) {
    bool is_pin = spec.pin(net) != nullptr;
    std::vector<Box> metal;
    for (const auto& r : b.out.rects)
      if (r.layer == "Metal1" && r.net == net) metal.push_back(r.box);
    if (metal.empty()) throw Error("net " + net + " has no Metal1 to label");
    if (is_pin)
      for (const auto& m : metal) extra.push_back({"Metal1_pin", m, net});
    // Label at an access point where there is one, else on the first shape
    Coord lx = (metal[0].x0 + metal[0].x1) / 2, ly = (metal[0].y0 + metal[0].y1) / 2;
    const PinSpec* pin = spec.pin(net);
    if (pin && (pin->use == "power" || pin->use == "ground")) {
      lx = b.out.width / 2;
      ly = pin->use == "power" ? h : 0;
    } else {
      bool found = false;
      for (Coord x = offset; x < b.out.width && !found; x += pitch)
        for (Coord y : access_y)
          for (const auto& m : metal)
            if (!found && m.contains(x, y)) { lx = x; ly = y; found = true; }
    }
    b.out.labels.push_back({"Metal1_text", lx, ly, net});
  }
  for (auto& r : extra) b.out.rects.push_back(r);

  // Every signal pin keeps two access points that the block router can land on
  for (const auto& pin : spec.pins)
    if ((pin.use == "signal" || pin.use == "clock") && free_access_points(b.out, pin.name, rules) < 2)
      throw Error("pin " + pin.name + " keeps fewer than two free access points");

  // Join straight runs of one net into single rectangles
  for (bool changed = true; changed;) {
    changed = false;
    for (size_t a = 0; a < b.out.rects.size() && !changed; ++a)
      for (size_t c = a + 1; c < b.out.rects.size() && !changed; ++c) {
        Rect& x = b.out.rects[a];
        const Rect& y = b.out.rects[c];
        if (x.layer != y.layer || x.net != y.net || x.net.empty()) continue;
        bool column = x.box.x0 == y.box.x0 && x.box.x1 == y.box.x1 && x.box.y0 <= y.box.y1 && y.box.y0 <= x.box.y1;
        bool row = x.box.y0 == y.box.y0 && x.box.y1 == y.box.y1 && x.box.x0 <= y.box.x1 && y.box.x0 <= x.box.x1;
        if (!column && !row) continue;
        x.box = {std::min(x.box.x0, y.box.x0), std::min(x.box.y0, y.box.y0), std::max(x.box.x1, y.box.x1),
                 std::max(x.box.y1, y.box.y1)};
        b.out.rects.erase(b.out.rects.begin() + long(c));
        changed = true;
      }
  }

  // Fixed order, so that equal input gives equal bytes
  std::stable_sort(b.out.rects.begin(), b.out.rects.end(), [](const Rect& a, const Rect& c) {
    if (a.layer != c.layer) return a.layer < c.layer;
    if (a.box.x0 != c.box.x0) return a.box.x0 < c.box.x0;
    if (a.box.y0 != c.box.y0) return a.box.y0 < c.box.y0;
    if (a.box.x1 != c.box.x1) return a.box.x1 < c.box.x1;
    if (a.box.y1 != c.box.y1) return a.box.y1 < c.box.y1;
    return a.net < c.net;
  });
  b.out.rects.erase(std::unique(b.out.rects.begin(), b.out.rects.end()), b.out.rects.end());
  return b.out;
}

}  // namespace oxtrel
