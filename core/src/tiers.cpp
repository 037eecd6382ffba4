// Two tiers of the nMOS band
#include <algorithm>
#include <cmath>
#include <numeric>
#include <set>
#include <tuple>

#include "oxtrel/placer.hpp"
#include "search.hpp"

namespace oxtrel {

using namespace detail;

namespace {

// Two chains laid column by column, one in each tier
struct Stack {
  std::vector<Unit> lower, upper;
  std::vector<char> broken;  // both chains break before this step
  bool shared = false;       // gates of a step share one poly column
};

// Finds two chains over a set of fingers: with equal gate sequences and the fewest breaks, or (a stack)
// without breaks, starting on one net and ending on one net
class TwoChains {
 public:
  TwoChains(const RowProblem& p, std::uint64_t set, bool shared, Coord room, size_t states)
      : p_(p), set_(set), shared_(shared), room_(room), states_(states) {}

  // Every best solution, up to a limit
  std::vector<Stack> solve(size_t limit) {
    const int count = __builtin_popcountll(set_);
    if (count < 2 || count % 2) return {};
    int best = rest(0, -1, -1);
    if (best >= kNone || memo_.size() > states_) return {};
    std::vector<Stack> out;
    Stack path;
    path.shared = shared_;
    collect(0, -1, -1, best, path, out, limit);
    return out;
  }

 private:
  static constexpr int kNone = 1 << 20;
  const RowProblem& p_;
  std::uint64_t set_;
  bool shared_;
  Coord room_;  // band height less the least gap between the tiers
  size_t states_;  // the search gives up, and the set stays in one row, past this many states
  std::map<std::tuple<std::uint64_t, int, int>, int> memo_;

  struct Step {
    int a, b;
    bool flip_a, flip_b;
  };

  // Pairs of fingers that may take the next step, in a fixed order
  template <typename Visit>
  void steps(std::uint64_t used, Visit visit) const {
    const int n = int(p_.fingers.size());
    auto skip = [&](int f, std::uint64_t taken) {
      if (!(set_ >> f & 1) || (taken >> f & 1)) return true;
      return f > 0 && (set_ >> (f - 1) & 1) && p_.kind[size_t(f - 1)] == p_.kind[size_t(f)] && !(taken >> (f - 1) & 1);
    };
    for (int a = 0; a < n; ++a) {
      if (skip(a, used)) continue;
      std::uint64_t with_a = used | (std::uint64_t(1) << a);
      for (int b = 0; b < n; ++b) {
        if (b == a || skip(b, with_a)) continue;
        if (shared_ && p_.gate[size_t(a)] != p_.gate[size_t(b)]) continue;
        if (p_.gate_columns[size_t(a)] != p_.gate_columns[size_t(b)]) continue;
        if (p_.fingers[size_t(a)].w + p_.fingers[size_t(b)].w > room_) continue;
        for (int fa = 0; fa < 2; ++fa) {
          if (fa && p_.left[size_t(a)] == p_.right[size_t(a)]) continue;
          for (int fb = 0; fb < 2; ++fb) {
            if (fb && p_.left[size_t(b)] == p_.right[size_t(b)]) continue;
            visit(Step{a, b, fa != 0, fb != 0});
          }
        }
      }
    }
  }

  int from(int f, bool flip) const { return flip ? p_.right[size_t(f)] : p_.left[size_t(f)]; }
  int to(int f, bool flip) const { return flip ? p_.left[size_t(f)] : p_.right[size_t(f)]; }

  // Breaks a step costs, or kNone when it may not follow
  int cost(const Step& s, int end_a, int end_b) const {
    if (end_a < 0) return shared_ || from(s.a, s.flip_a) == from(s.b, s.flip_b) ? 0 : kNone;
    bool joined = from(s.a, s.flip_a) == end_a && from(s.b, s.flip_b) == end_b;
    if (joined) return 0;
    return shared_ ? 1 : kNone;
  }

  // Fewest breaks that finish the set from this state
  int rest(std::uint64_t used, int end_a, int end_b) {
    if (used == set_) return shared_ || end_a == end_b ? 0 : kNone;
    auto key = std::make_tuple(used, end_a, end_b);
    auto it = memo_.find(key);
    if (it != memo_.end()) return it->second;
    if (memo_.size() > states_) return kNone;
    int best = kNone;
    steps(used, [&](const Step& s) {
      int c = cost(s, end_a, end_b);
      if (c >= kNone) return;
      std::uint64_t next = used | (std::uint64_t(1) << s.a) | (std::uint64_t(1) << s.b);
      int r = rest(next, to(s.a, s.flip_a), to(s.b, s.flip_b));
      best = std::min(best, c + r);
    });
    memo_[key] = best;
    return best;
  }

  void collect(std::uint64_t used, int end_a, int end_b, int budget, Stack& path, std::vector<Stack>& out, size_t limit) {
    if (out.size() >= limit) return;
    if (used == set_) {
      out.push_back(path);
      return;
    }
    steps(used, [&](const Step& s) {
      if (out.size() >= limit) return;
      int c = cost(s, end_a, end_b);
      if (c >= kNone || c > budget) return;
      std::uint64_t next = used | (std::uint64_t(1) << s.a) | (std::uint64_t(1) << s.b);
      int r = rest(next, to(s.a, s.flip_a), to(s.b, s.flip_b));
      if (c + r != budget) return;
      path.lower.push_back({s.a, s.flip_a});
      path.upper.push_back({s.b, s.flip_b});
      path.broken.push_back(char(c));
      collect(next, to(s.a, s.flip_a), to(s.b, s.flip_b), budget - c, path, out, limit);
      path.lower.pop_back();
      path.upper.pop_back();
      path.broken.pop_back();
    });
  }
};

// A chain's claim on the upper tier: fingers on the clock net, fingers on nets of the pMOS band, width
std::tuple<int, int, Coord> reach(const RowProblem& p, const std::vector<Unit>& chain, const std::string& clock,
                                  const std::set<std::string>& pmos_nets) {
  int on_clock = 0, on_pmos = 0;
  Coord width = 0;
  for (const auto& u : chain) {
    const Finger& f = p.fingers[size_t(u.finger)];
    on_clock += f.left == clock || f.right == clock;
    on_pmos += pmos_nets.count(f.left) || pmos_nets.count(f.right);
    width += f.w;
  }
  return {on_clock, on_pmos, width};
}

// A piece of the nMOS band: a stack, or a chain in the lower tier alone
struct Piece {
  Row lower, upper;
  bool stacked = false;
};

Row mirrored(Row row) {
  std::reverse(row.columns.begin(), row.columns.end());
  return row;
}

// Appends a row's columns at an offset, renumbering its fingers
void append(Row& into, const Row& from, int offset) {
  into.columns.resize(size_t(offset), Column{});
  int base = int(into.fingers.size());
  for (const auto& f : from.fingers) into.fingers.push_back(f);
  for (auto c : from.columns) {
    if (c.finger >= 0) c.finger += base;
    into.columns.push_back(c);
  }
  into.breaks += from.breaks;
}

// Rule values of the gate contacts
struct ContactRules {
  Coord ca, cc, pad, edge, reach, gat_c, m1c, m1c1, gy, h, tie;
  Coord nband0, nband1, pband0, pband1;

  explicit ContactRules(const Rules& rules) {
    ca = rules.rule("Cnt.a");
    cc = rules.rule("Cnt.c");
    pad = ca / 2 + rules.rule("Cnt.d");
    edge = ca / 2 + cc;
    reach = std::max(rules.rule("Cnt.e") + ca / 2, rules.rule("Gat.d") + pad);
    gat_c = rules.rule("Gat.c");
    m1c = rules.rule("M1.c");
    m1c1 = rules.rule("M1.c1");
    gy = rules.length("gate_contact_y");
    h = rules.length("height");
    tie = rules.lengths("tie_size").at(1) / 2;
    std::tie(nband0, nband1) = rules.range("nmos_band");
    std::tie(pband0, pband1) = rules.range("pmos_band");
  }
};

// Whether a pMOS gate of width w can take its contact below its Activ, clear of a contact in the gap
bool band_contact_fits(Coord w, const ContactRules& cr, const Rules& rules) {
  Coord cy = cr.pband1 - w - cr.reach;
  bool poly = cy - cr.pad - rules.rule("Gat.b") >= cr.gy + cr.pad;
  bool metal = cy - cr.ca / 2 - cr.m1c1 - rules.rule("M1.b") >= cr.gy + cr.ca / 2 + cr.m1c1;
  return poly && metal;
}

// Drawn shape with the row it belongs to: 0 lower tier, 1 upper tier, 2 pMOS, 3 a stripe through both tiers
enum DrawnLayer { kActiv, kPoly, kCont, kMetal1, kOther };

struct Drawn {
  Rect rect;
  int row;
  int column;
  bool gate_contact = false;  // Cont on poly
  bool poly_pad = false;
  DrawnLayer layer = kOther;
};

DrawnLayer layer_of(const std::string& name) {
  if (name == "Activ") return kActiv;
  if (name == "GatPoly") return kPoly;
  if (name == "Cont") return kCont;
  if (name == "Metal1") return kMetal1;
  return kOther;
}

class TierDrawing {
 public:
  TierDrawing(const Placement& pl, const CellSpec& spec, const Rules& rules)
      : pl_(pl), spec_(spec), rules_(rules), cr_(rules) {
    pitch_ = rules.length("metal2_pitch");
    offset_ = rules.length("metal2_offset");
    tpitch_ = rules.length("metal1_pitch");
  }

  std::vector<Drawn> draw();

 private:
  const Placement& pl_;
  const CellSpec& spec_;
  const Rules& rules_;
  ContactRules cr_;
  Coord pitch_, offset_, tpitch_;
  std::vector<Drawn> out_;

  Coord x_of(int c) const { return offset_ + pitch_ * c; }
  std::pair<Coord, Coord> span(int row, const Column& col) const {
    if (row == 2) return {cr_.pband1 - col.w, cr_.pband1};
    if (row == 1) return {col.y0, col.y0 + col.w};
    return {cr_.nband0, cr_.nband0 + col.w};
  }
  void add(const std::string& layer, Box box, const std::string& net, int row, int column, bool gate_contact = false,
           bool poly_pad = false) {
    out_.push_back({{layer, box, net}, row, column, gate_contact, poly_pad, layer_of(layer)});
  }
  void contact(Coord x, Coord cy, const std::string& net, int row, int column);
  void rail_contact(Coord x, bool top, const std::string& net, int row, int column);
  void diffusion(int row, int c);
};

// Gate contact with its poly pad and Metal1, jogged to the nearest track where it covers none
void TierDrawing::contact(Coord x, Coord cy, const std::string& net, int row, int column) {
  Coord ca = cr_.ca;
  add("Cont", {x - ca / 2, cy - ca / 2, x + ca / 2, cy + ca / 2}, net, row, column, true);
  add("GatPoly", {x - cr_.pad, cy - cr_.pad, x + cr_.pad, cy + cr_.pad}, net, row, column, false, true);
  // Metal1 takes its end enclosure along x, so that the track above or below stays free
  Box metal{x - ca / 2 - cr_.m1c1, cy - ca / 2 - cr_.m1c, x + ca / 2 + cr_.m1c1, cy + ca / 2 + cr_.m1c};
  Coord below = (metal.y1 / tpitch_) * tpitch_;
  if (below < metal.y0) {
    Coord above = below + tpitch_;
    Coord track = cy - below <= above - cy ? below : above;
    Coord hw = rules_.rule("M1.a") / 2;
    metal.y0 = std::min(metal.y0, track - hw);
    metal.y1 = std::max(metal.y1, track + hw);
  }
  add("Metal1", metal, net, row, column);
}

// Contact under a rail with its Metal1 tab into the rail
void TierDrawing::rail_contact(Coord x, bool top, const std::string& net, int row, int column) {
  Coord ca = cr_.ca;
  Coord cy = top ? cr_.h - cr_.tie - cr_.reach : cr_.tie + cr_.reach;
  add("Cont", {x - ca / 2, cy - ca / 2, x + ca / 2, cy + ca / 2}, net, row, column, true);
  add("GatPoly", {x - cr_.pad, cy - cr_.pad, x + cr_.pad, cy + cr_.pad}, net, row, column, false, true);
  Box tab = top ? Box{x - ca / 2 - cr_.m1c, cy - ca / 2 - cr_.m1c1, x + ca / 2 + cr_.m1c, cr_.h}
                : Box{x - ca / 2 - cr_.m1c, 0, x + ca / 2 + cr_.m1c, cy + ca / 2 + cr_.m1c1};
  add("Metal1", tab, net, row, column);
}

// Contacts and strap of a diffusion column
void TierDrawing::diffusion(int row, int c) {
  const Row& r = row == 0 ? pl_.nmos : row == 1 ? pl_.upper : pl_.pmos;
  const Column& col = r.columns[size_t(c)];
  if (col.kind != ColumnKind::Diffusion || !col.contacted) return;
  bool p = row == 2;
  const std::string rail = p ? spec_.power_net() : spec_.ground_net();
  const std::string far_rail = p ? spec_.ground_net() : spec_.power_net();
  if (col.net == far_rail) throw Error("net " + col.net + " cannot reach its rail from the " + (p ? "pMOS" : "nMOS") + " row");
  auto [y0, y1] = span(row, col);
  Coord x = x_of(c), ca = cr_.ca, b = rules_.rule("Cnt.b");
  Coord room = y1 - y0 - 2 * cr_.cc;
  Coord n = (room + b) / (ca + b);
  if (n < 1) throw Error("no room for a contact in cell " + spec_.name);
  Coord used = n * ca + (n - 1) * b;
  Coord start = y0 + cr_.cc + (room - used) / 2;
  start -= start % rules_.grid();
  for (Coord k = 0; k < n; ++k) {
    Coord s = start + k * (ca + b);
    add("Cont", {x - ca / 2, s, x + ca / 2, s + ca}, col.net, row, c);
  }
  Box strap{x - ca / 2 - cr_.m1c, start - cr_.m1c1, x + ca / 2 + cr_.m1c, start + used + cr_.m1c1};
  if (col.net == rail && row != 1) {
    if (p) strap.y1 = cr_.h;
    else strap.y0 = 0;
  }
  add("Metal1", strap, col.net, row, c);
}

std::vector<Drawn> TierDrawing::draw() {
  out_.clear();
  const Row* rows[3] = {&pl_.nmos, &pl_.upper, &pl_.pmos};

  // Activ from the contact column on each side of every gate
  for (int row = 0; row < 3; ++row)
    for (int c = 0; c < pl_.columns; ++c) {
      const Column& col = rows[row]->columns[size_t(c)];
      if (col.kind != ColumnKind::Gate) continue;
      int reach = 1;
      while (c - reach >= 0 && rows[row]->columns[size_t(c - reach)].kind == ColumnKind::Diffusion &&
             rows[row]->columns[size_t(c - reach)].net.empty())
        ++reach;
      auto [y0, y1] = span(row, col);
      add("Activ", {x_of(c - reach) - cr_.edge, y0, x_of(c + reach) + cr_.edge, y1}, "", row, c);
    }

  // Poly and contacts of every gate column
  for (int c = 0; c < pl_.columns; ++c) {
    Coord x = x_of(c);
    for (int row = 0; row < 3; ++row) {
      const Column& col = rows[row]->columns[size_t(c)];
      if (col.kind != ColumnKind::Gate) continue;
      const Finger& f = rows[row]->fingers[size_t(col.finger)];
      Coord hl = f.l / 2;
      auto [y0, y1] = span(row, col);
      const std::string& net = col.net;
      if (row == 0) {
        const Column& up = pl_.upper.columns[size_t(c)];
        bool stripe = up.kind == ColumnKind::Gate && up.contact == GateContact::Shared;
        Coord top = stripe ? span(1, up).second + cr_.gat_c : 0;
        if (col.contact == GateContact::Rail) {
          Coord cy = cr_.h - cr_.tie - cr_.reach;
          add("GatPoly", {x - hl, y0 - cr_.gat_c, x + hl, cy + cr_.pad}, net, stripe ? 3 : 0, c);
          rail_contact(x, true, net, stripe ? 3 : 0, c);
        } else if (col.contact == GateContact::Above) {
          Coord cy = y1 + cr_.reach;
          add("GatPoly", {x - hl, y0 - cr_.gat_c, x + hl, std::max(top, cy + cr_.pad)}, net, stripe ? 3 : 0, c);
          contact(x, cy, net, 0, c);
        } else {
          throw Error("gate of " + net + " in the lower tier has no contact");
        }
      } else if (row == 1) {
        switch (col.contact) {
          case GateContact::Shared: break;
          case GateContact::Gap:
            add("GatPoly", {x - hl, y0 - cr_.gat_c, x + hl, cr_.gy + cr_.pad}, net, 1, c);
            contact(x, cr_.gy, net, 2, c);
            break;
          case GateContact::Below: {
            Coord cy = y0 - cr_.reach;
            add("GatPoly", {x - hl, cy - cr_.pad, x + hl, y1 + cr_.gat_c}, net, 1, c);
            contact(x, cy, net, 1, c);
            break;
          }
          case GateContact::Rail: {
            Coord cy = cr_.h - cr_.tie - cr_.reach;
            add("GatPoly", {x - hl, y0 - cr_.gat_c, x + hl, cy + cr_.pad}, net, 1, c);
            rail_contact(x, true, net, 2, c);
            break;
          }
          default: throw Error("gate of " + net + " in the upper tier has no contact");
        }
      } else {
        switch (col.contact) {
          case GateContact::Shared:
            add("GatPoly", {x - hl, cr_.gy - cr_.pad, x + hl, y1 + cr_.gat_c}, net, 2, c);
            break;
          case GateContact::Gap:
            add("GatPoly", {x - hl, cr_.gy - cr_.pad, x + hl, y1 + cr_.gat_c}, net, 2, c);
            contact(x, cr_.gy, net, 2, c);
            break;
          case GateContact::Band: {
            Coord cy = y0 - cr_.reach;
            add("GatPoly", {x - hl, cy - cr_.pad, x + hl, y1 + cr_.gat_c}, net, 2, c);
            contact(x, cy, net, 2, c);
            break;
          }
          case GateContact::Rail: {
            Coord cy = cr_.tie + cr_.reach;
            add("GatPoly", {x - hl, cy - cr_.pad, x + hl, y1 + cr_.gat_c}, net, 2, c);
            rail_contact(x, false, net, 2, c);
            break;
          }
          default: throw Error("gate of " + net + " in the pMOS row has no contact");
        }
      }
    }
  }

  // Diffusion contacts and straps
  for (int row = 0; row < 3; ++row)
    for (int c = 0; c < pl_.columns; ++c) diffusion(row, c);
  return out_;
}

// Spacing rules of the check on drawn devices, read once
struct Spacings {
  Coord act_b, gat_b, gat_d, cnt_b, cnt_e, cnt_f, m1_b, gat_c, widest;
  explicit Spacings(const Rules& rules)
      : act_b(rules.rule("Act.b")), gat_b(rules.rule("Gat.b")), gat_d(rules.rule("Gat.d")), cnt_b(rules.rule("Cnt.b")),
        cnt_e(rules.rule("Cnt.e")), cnt_f(rules.rule("Cnt.f")), m1_b(rules.rule("M1.b")), gat_c(rules.rule("Gat.c")) {
    widest = std::max({act_b, gat_b, gat_d, cnt_b, cnt_e, cnt_f, m1_b});
  }
};

// Least distance that two drawn shapes must keep, or -1 when no rule of this check applies to them
Coord spacing(const Drawn& a, const Drawn& b, const Spacings& rules) {
  auto pair = [&](DrawnLayer x, DrawnLayer y) { return (a.layer == x && b.layer == y) || (a.layer == y && b.layer == x); };
  if (pair(kActiv, kActiv)) return rules.act_b;
  if (pair(kPoly, kPoly)) return rules.gat_b;
  if (pair(kPoly, kActiv)) return rules.gat_d;
  if (pair(kCont, kCont)) return rules.cnt_b;
  if (pair(kCont, kActiv)) return (a.layer == kCont ? a : b).gate_contact ? rules.cnt_e : -1;
  if (pair(kCont, kPoly)) return (a.layer == kCont ? a : b).gate_contact ? -1 : rules.cnt_f;
  if (pair(kMetal1, kMetal1)) return a.rect.net == b.rect.net ? -1 : rules.m1_b;
  return -1;
}

// Whether two shapes of one layer belong together: one Activ, one poly stripe, one net's metal
bool joined(const Drawn& a, const Drawn& b) {
  if (a.rect.layer != b.rect.layer || !a.rect.box.touches(b.rect.box)) return false;
  if (a.rect.layer == "GatPoly" || a.rect.layer == "Metal1") return a.rect.net == b.rect.net;
  return a.rect.layer == "Activ";
}

// A gate poly crosses its Activ with the end caps on both sides
bool crosses(const Box& poly, const Box& activ, Coord cap) {
  return poly.y0 <= activ.y0 - cap && poly.y1 >= activ.y1 + cap && poly.x0 >= activ.x0 && poly.x1 <= activ.x1;
}

// First pair of shapes that crowd each other, as text; empty when none
std::string crowding(const std::vector<Drawn>& shapes, const Rules& rules) {
  Spacings spacings(rules);
  Coord cap = spacings.gat_c;
  double far = double(spacings.widest) * double(spacings.widest);
  for (size_t i = 0; i < shapes.size(); ++i)
    for (size_t j = i + 1; j < shapes.size(); ++j) {
      const Drawn& a = shapes[i];
      const Drawn& b = shapes[j];
      if (!a.rect.box.overlaps(b.rect.box) && gap_squared(a.rect.box, b.rect.box) >= far) continue;
      Coord space = spacing(a, b, spacings);
      if (space < 0 || joined(a, b)) continue;
      bool overlap = a.rect.box.overlaps(b.rect.box);
      if (overlap && a.rect.layer != b.rect.layer) {
        const Drawn& poly = a.rect.layer == "GatPoly" ? a : b;
        const Drawn& other = a.rect.layer == "GatPoly" ? b : a;
        if (poly.rect.layer == "GatPoly" && other.rect.layer == "Activ" && !poly.poly_pad &&
            crosses(poly.rect.box, other.rect.box, cap))
          continue;
        if (poly.rect.layer == "GatPoly" && other.rect.layer == "Cont" && other.gate_contact) continue;
        if (a.rect.layer == "Cont" || b.rect.layer == "Cont") {
          const Drawn& cont = a.rect.layer == "Cont" ? a : b;
          if (!cont.gate_contact) continue;
        }
      }
      if (overlap || gap_squared(a.rect.box, b.rect.box) < double(space) * double(space)) {
        auto where = [&](const Drawn& d) {
          return d.rect.layer + (d.rect.net.empty() ? "" : " of " + d.rect.net) + " in column " + std::to_string(d.column);
        };
        return where(a) + " and " + where(b);
      }
    }
  return "";
}

// Lifts each piece's upper tier until its shapes keep their spacing from the lower tier's; false when it
// then leaves the band
bool settle_upper(Placement& pl, const std::vector<int>& piece_of, int pieces, const CellSpec& spec, const Rules& rules) {
  ContactRules cr(rules);
  Spacings spacings(rules);
  std::vector<Coord> bottom(size_t(pieces), 0);
  for (int c = 0; c < pl.columns; ++c) {
    int k = piece_of[size_t(c)];
    if (k < 0) continue;
    bottom[size_t(k)] = std::max(bottom[size_t(k)], cr.nband0 + pl.nmos.columns[size_t(c)].w + spacings.act_b);
  }
  auto apply = [&]() {
    for (int c = 0; c < pl.columns; ++c)
      if (piece_of[size_t(c)] >= 0) pl.upper.columns[size_t(c)].y0 = bottom[size_t(piece_of[size_t(c)])];
  };
  for (int round = 0; round < 8; ++round) {
    apply();
    auto shapes = TierDrawing(pl, spec, rules).draw();
    std::vector<Coord> lift(size_t(pieces), 0);
    for (const auto& a : shapes) {
      if (a.row != 0) continue;
      for (const auto& b : shapes) {
        if (b.row != 1 || piece_of[size_t(b.column)] < 0) continue;
        Coord space = spacing(a, b, spacings);
        if (space < 0) continue;
        if (b.rect.layer == "Cont" && a.rect.layer == "Activ" && !b.gate_contact) continue;
        if (a.rect.layer == "Cont" && b.rect.layer == "Activ" && !a.gate_contact) continue;
        if (a.rect.layer == "Cont" && b.rect.layer == "GatPoly" && a.gate_contact) continue;
        if (b.rect.layer == "Cont" && a.rect.layer == "GatPoly" && b.gate_contact) continue;
        Coord dx = std::max<Coord>({0, b.rect.box.x0 - a.rect.box.x1, a.rect.box.x0 - b.rect.box.x1});
        if (dx >= space) continue;
        Coord need = a.rect.box.y1 + space - b.rect.box.y0;
        Coord& l = lift[size_t(piece_of[size_t(b.column)])];
        l = std::max(l, need);
      }
    }
    bool moved = false;
    for (int k = 0; k < pieces; ++k)
      if (lift[size_t(k)] > 0) {
        bottom[size_t(k)] += lift[size_t(k)];
        moved = true;
      }
    if (!moved) break;
  }

  // The upper tier then rises to the top of the band where it has room, which leaves the tracks between the
  // tiers free for wiring
  std::vector<Coord> widest(size_t(pieces), 0);
  for (int c = 0; c < pl.columns; ++c) {
    int k = piece_of[size_t(c)];
    if (k >= 0) widest[size_t(k)] = std::max(widest[size_t(k)], pl.upper.columns[size_t(c)].w);
  }
  for (int k = 0; k < pieces; ++k) bottom[size_t(k)] = std::max(bottom[size_t(k)], cr.nband1 - widest[size_t(k)]);
  apply();
  for (int c = 0; c < pl.columns; ++c) {
    const Column& u = pl.upper.columns[size_t(c)];
    if (u.kind != ColumnKind::Empty && u.y0 + u.w > cr.nband1) return false;
  }
  return true;
}

// Where each gate column takes its contact
void choose_contacts(Placement& pl, const CellSpec& spec, const Rules& rules) {
  ContactRules cr(rules);
  auto gate = [](const Column& c) { return c.kind == ColumnKind::Gate; };
  auto near_gate = [&](const Row& row, int c) {
    for (int d : {c - 1, c + 1})
      if (d >= 0 && d < pl.columns && gate(row.columns[size_t(d)])) return true;
    return false;
  };
  for (int c = 0; c < pl.columns; ++c) {
    Column& lower = pl.nmos.columns[size_t(c)];
    Column& upper = pl.upper.columns[size_t(c)];
    Column& p = pl.pmos.columns[size_t(c)];
    bool p_clear = p.kind == ColumnKind::Empty && !near_gate(pl.pmos, c);
    if (gate(lower)) {
      bool to_rail = lower.net == spec.power_net() && p_clear &&
                     (upper.kind == ColumnKind::Empty || (gate(upper) && upper.net == lower.net));
      lower.contact = to_rail ? GateContact::Rail : GateContact::Above;
      if (gate(upper) && upper.net == lower.net) upper.contact = GateContact::Shared;
    }
    if (gate(upper) && !(gate(lower) && upper.net == lower.net)) {
      if (upper.net == spec.power_net() && p_clear) upper.contact = GateContact::Rail;
      else if (gate(p) && p.net != upper.net)
        upper.contact = band_contact_fits(p.w, cr, rules) ? GateContact::Gap : GateContact::Below;
      else upper.contact = GateContact::Gap;
    }
    if (gate(p)) {
      bool n_clear = lower.kind == ColumnKind::Empty && upper.kind == ColumnKind::Empty && !near_gate(pl.nmos, c) &&
                     !near_gate(pl.upper, c);
      if (gate(upper) && upper.contact == GateContact::Gap)
        p.contact = upper.net == p.net ? GateContact::Shared : GateContact::Band;
      else if (p.net == spec.ground_net() && n_clear) p.contact = GateContact::Rail;
      else p.contact = GateContact::Gap;
    }
  }
}

// pMOS gates keep clear of upper-tier gates whose poly runs up to the gap
bool clear_of_pmos(const Placement& pl, const Grid& grid) {
  for (int c = 0; c < pl.columns; ++c) {
    const Column& p = pl.pmos.columns[size_t(c)];
    if (p.kind != ColumnKind::Gate || p.contact == GateContact::Band) continue;
    for (const Row* row : {&pl.upper, &pl.nmos})
      for (int d = std::max(0, c - 2); d <= std::min(pl.columns - 1, c + 2); ++d) {
        const Column& n = row->columns[size_t(d)];
        if (n.kind != ColumnKind::Gate || d == c) continue;
        bool high = row == &pl.upper ? n.contact == GateContact::Gap || n.contact == GateContact::Rail
                                     : n.contact == GateContact::Rail;
        if (!high) continue;
        Coord ln = row->fingers[size_t(n.finger)].l, lp = pl.pmos.fingers[size_t(p.finger)].l;
        if (grid.clash(std::abs(c - d), ln, lp, n.net == p.net)) return false;
      }
  }
  return true;
}

// Placements of the stacks and the rest of the nMOS fingers with the pMOS row, best first
std::vector<Placement> arrange(const CellSpec& spec, const Rules& rules, const RowProblem& n, const RowProblem& p,
                               const std::vector<Finger>& nf, const std::vector<Stack>& stacks,
                               const std::vector<std::vector<Unit>>& p_orders, bool complete) {
  Grid grid(rules);
  const int limit = rules.generator_int("exact_search_limit");
  std::uint64_t taken = 0;
  for (const auto& s : stacks)
    for (const auto* chain : {&s.lower, &s.upper})
      for (const auto& u : *chain) taken |= std::uint64_t(1) << u.finger;


  // Pieces of the band: each stack, then what is left in one chain of the lower tier
  std::vector<Piece> pieces;
  for (const auto& s : stacks) {
    Piece piece;
    piece.lower = build_row(n, s.lower, grid, 0, 0, &s.broken);
    piece.upper = build_row(n, s.upper, grid, 0, 0, &s.broken);
    piece.stacked = true;
    pieces.push_back(piece);
  }
  std::vector<Finger> rest;
  for (int f = 0; f < int(nf.size()); ++f)
    if (!(taken >> f & 1)) rest.push_back(nf[size_t(f)]);
  if (!rest.empty()) {
    std::map<std::string, int> rest_nets;
    RowProblem r = make_problem(rest, false, grid, rest_nets);
    bool exact = int(rest.size()) <= limit;
    Laid none;
    auto outcomes = LongSearch(r, none, grid, exact ? SIZE_MAX : size_t(rules.generator_int("beam_width"))).run();
    if (outcomes.empty()) return {};
    Piece piece;
    piece.lower = build_row(r, outcomes.front().order, grid, 0, outcomes.front().length);
    pieces.push_back(piece);
  }
  if (pieces.size() > 5) return {};

  // Every order and mirroring of the pieces, with the pMOS row at every offset
  struct Candidate {
    Placement pl;
    std::vector<int> piece_of;
    int pieces = 0;
    int covered = 0;  // pMOS gates over upper-tier gates of other nets
  };
  std::vector<Candidate> candidates;
  std::vector<int> perm(pieces.size());
  std::iota(perm.begin(), perm.end(), 0);
  std::set<std::string> seen;
  // Spare columns at the left side, between the pieces and at the right side give the router room
  do {
    for (int spare = 0; spare < 8; ++spare)
    for (int flips = 0; flips < (1 << pieces.size()); ++flips) {
      Row lower, upper;
      std::vector<int> piece_of;
      int at = 0, stacked = 0;
      for (size_t k = 0; k < perm.size(); ++k) {
        const Piece& piece = pieces[size_t(perm[k])];
        bool flip = flips >> k & 1;
        Row lo = flip ? mirrored(piece.lower) : piece.lower;
        Row up = flip ? mirrored(piece.upper) : piece.upper;
        int start = k == 0 ? (spare & 1) : at + grid.break_columns - 1 + (spare >> 1 & 1);
        append(lower, lo, start);
        if (piece.stacked) append(upper, up, start);
        int length = int(lo.columns.size());
        piece_of.resize(size_t(start), -1);
        piece_of.resize(size_t(start + length), piece.stacked ? stacked : -1);
        stacked += piece.stacked;
        at = start + length;
      }
      for (const auto& order : p_orders) {
        Row prow = build_row(p, order, grid, 0, 0);
        int plen = int(prow.columns.size());
        for (int shift = std::min(0, at - plen); shift <= std::max(0, at - plen); ++shift) {
          Candidate cand;
          Placement& pl = cand.pl;
          pl.tiered = true;
          int n_at = std::max(0, -shift), p_at = std::max(0, shift);
          pl.columns = std::max(n_at + at, p_at + plen) + (spare >> 2 & 1);
          pl.nmos.pmos = false;
          append(pl.nmos, lower, n_at);
          append(pl.upper, upper, n_at);
          pl.pmos = build_row(p, order, grid, p_at, pl.columns);
          pl.nmos.columns.resize(size_t(pl.columns));
          pl.upper.columns.resize(size_t(pl.columns));
          pl.pmos.columns.resize(size_t(pl.columns));
          cand.piece_of.assign(size_t(n_at), -1);
          cand.piece_of.insert(cand.piece_of.end(), piece_of.begin(), piece_of.end());
          cand.piece_of.resize(size_t(pl.columns), -1);
          cand.pieces = stacked;

          // Gates of the top nMOS tier on the pMOS gate's net
          pl.aligned = 0;
          for (int c = 0; c < pl.columns; ++c) {
            const Column& pc = pl.pmos.columns[size_t(c)];
            if (pc.kind != ColumnKind::Gate) continue;
            const Column& top = pl.upper.columns[size_t(c)].kind == ColumnKind::Gate ? pl.upper.columns[size_t(c)]
                                                                                     : pl.nmos.columns[size_t(c)];
            pl.aligned += top.kind == ColumnKind::Gate && top.net == pc.net;
            cand.covered += top.kind == ColumnKind::Gate && top.net != pc.net && &top == &pl.upper.columns[size_t(c)];
          }
          pl.wiring = wiring_of(pl);
          candidates.push_back(cand);
        }
      }
    }
  } while (std::next_permutation(perm.begin(), perm.end()));

  // A pMOS gate over an upper-tier gate of another net boxes that gate's contact in, so such placements come later
  std::stable_sort(candidates.begin(), candidates.end(), [](const Candidate& a, const Candidate& b) {
    return std::tie(a.pl.columns, a.covered, b.pl.aligned, a.pl.wiring) <
           std::tie(b.pl.columns, b.covered, a.pl.aligned, b.pl.wiring);
  });

  // Contacts, the upper tier's height and a check of the drawn devices, best first
  const size_t choices = size_t(rules.generator_int("placement_choices"));
  std::vector<Placement> out;
  for (auto& cand : candidates) {
    if (out.size() >= choices) break;
    Placement& pl = cand.pl;
    std::map<std::string, int> uses;
    for (const Row* row : {&pl.nmos, &pl.upper, &pl.pmos})
      for (const auto& c : row->columns)
        if (!c.net.empty()) ++uses[c.net];
    for (Row* row : {&pl.nmos, &pl.upper, &pl.pmos})
      for (auto& c : row->columns)
        if (c.kind == ColumnKind::Diffusion && !c.net.empty())
          c.contacted = spec.pin(c.net) != nullptr || spec.is_labelled(c.net) || uses[c.net] > 1;
    choose_contacts(pl, spec, rules);
    if (!clear_of_pmos(pl, grid)) continue;
    if (!settle_upper(pl, cand.piece_of, cand.pieces, spec, rules)) continue;
    std::string sig;
    for (const Row* row : {&pl.nmos, &pl.upper, &pl.pmos}) {
      for (const auto& c : row->columns) sig += std::to_string(int(c.kind)) + ":" + c.net + ":" + std::to_string(c.w) + " ";
      sig += "|";
    }
    if (!seen.insert(sig).second) continue;
    try {
      tier_devices(pl, spec, rules);
    } catch (const Error&) {
      continue;
    }
    pl.nmos.exact = pl.upper.exact = true;
    pl.pmos.exact = complete;
    out.push_back(pl);
  }
  return out;
}

}  // namespace

std::vector<Rect> tier_devices(const Placement& pl, const CellSpec& spec, const Rules& rules) {
  auto shapes = TierDrawing(pl, spec, rules).draw();
  std::string crowded = crowding(shapes, rules);
  if (!crowded.empty()) throw Error("cell " + spec.name + " crowds " + crowded);
  std::vector<Rect> out;
  for (const auto& d : shapes) out.push_back(d.rect);
  return out;
}

std::vector<Placement> place_tiered(const CellSpec& spec, const Rules& rules) {
  Grid grid(rules);
  ContactRules cr(rules);
  auto nf = make_fingers(spec, rules, false), pf = make_fingers(spec, rules, true);
  const int limit = rules.generator_int("exact_search_limit");
  if (nf.size() < 2 || int(nf.size()) > 2 * limit) return {};
  std::map<std::string, int> nets;
  RowProblem n = make_problem(nf, false, grid, nets);
  RowProblem p = make_problem(pf, true, grid, nets);

  // Nets that the upper tier reaches
  std::string clock;
  for (const auto& pin : spec.pins)
    if (pin.use == "clock") clock = pin.name;
  std::set<std::string> pmos_nets;
  for (const auto& f : pf) {
    pmos_nets.insert(f.left);
    pmos_nets.insert(f.right);
  }
  if (!clock.empty()) pmos_nets.insert(clock);
  Coord room = (cr.nband1 - cr.nband0) - rules.rule("Act.b");
  const size_t states = size_t(rules.generator_int("tier_states"));

  // Stacks by rule: parts whose gates can pair up share poly, then parts that split into two chains
  // between the same two nets stack
  std::vector<Stack> stacks;
  std::uint64_t taken = 0;
  const int parts = int(n.part_mask.size());
  auto even_gates = [&](std::uint64_t set) {
    std::map<int, int> count;
    for (int f = 0; f < int(nf.size()); ++f)
      if (set >> f & 1) ++count[n.gate[size_t(f)]];
    return std::all_of(count.begin(), count.end(), [](const auto& kv) { return kv.second % 2 == 0; });
  };
  auto orient = [&](Stack s) {
    if (reach(n, s.upper, clock, pmos_nets) < reach(n, s.lower, clock, pmos_nets)) std::swap(s.lower, s.upper);
    return s;
  };
  for (int i = 0; i < parts; ++i) {
    std::uint64_t set = n.part_mask[size_t(i)];
    if (taken & set || !even_gates(set)) continue;
    auto found = TwoChains(n, set, true, room, states).solve(1);
    if (found.empty()) continue;
    stacks.push_back(orient(found.front()));
    taken |= set;
  }
  for (int i = 0; i < parts; ++i)
    for (int j = i + 1; j < parts; ++j) {
      std::uint64_t set = n.part_mask[size_t(i)] | n.part_mask[size_t(j)];
      if (taken & set || !even_gates(set)) continue;
      auto found = TwoChains(n, set, true, room, states).solve(1);
      if (found.empty()) continue;
      stacks.push_back(orient(found.front()));
      taken |= set;
    }
  for (int i = 0; i < parts; ++i) {
    std::uint64_t set = n.part_mask[size_t(i)];
    if (taken & set) continue;
    auto found = TwoChains(n, set, false, room, states).solve(64);
    if (found.empty()) continue;
    Stack best = orient(found.front());
    for (const auto& s : found) {
      Stack o = orient(s);
      if (reach(n, o.upper, clock, pmos_nets) > reach(n, best.upper, clock, pmos_nets)) best = o;
    }
    stacks.push_back(best);
    taken |= set;
  }
  // A stack that does not fit the band leaves it, the last found first
  bool complete = true;
  auto p_orders = all_orders(p, size_t(rules.generator_int("block_orders")), complete);
  while (!stacks.empty()) {
    auto out = arrange(spec, rules, n, p, nf, stacks, p_orders, complete);
    if (!out.empty()) return out;
    stacks.pop_back();
  }
  return {};
}

}  // namespace oxtrel
