// Placer
#include "oxtrel/placer.hpp"

#include <algorithm>
#include <climits>
#include <map>
#include <set>

namespace oxtrel {

namespace {

struct Oriented {
  const std::string& left;
  const std::string& right;
};

Oriented ends(const Finger& f, int flip) {
  return flip ? Oriented{f.right, f.left} : Oriented{f.left, f.right};
}

// Exact order: fewest diffusion breaks, first in canonical order on ties
std::vector<std::pair<int, int>> exact_order(const std::vector<Finger>& f) {
  const int n = int(f.size());
  const int states = 1 << n;
  // rest[mask][u][o]: fewest breaks to place the units outside mask after (u, o)
  std::vector<unsigned char> rest(size_t(states) * n * 2, 0);
  auto at = [&](int mask, int u, int o) -> unsigned char& { return rest[(size_t(mask) * n + u) * 2 + o]; };
  for (int mask = states - 1; mask > 0; --mask)
    for (int u = 0; u < n; ++u) {
      if (!(mask & (1 << u))) continue;
      for (int o = 0; o < 2; ++o) {
        if (mask == states - 1) { at(mask, u, o) = 0; continue; }
        int best = INT_MAX;
        const std::string& right = ends(f[u], o).right;
        for (int v = 0; v < n; ++v) {
          if (mask & (1 << v)) continue;
          for (int p = 0; p < 2; ++p) {
            int cost = (ends(f[v], p).left == right ? 0 : 1) + at(mask | (1 << v), v, p);
            best = std::min(best, cost);
          }
        }
        at(mask, u, o) = (unsigned char)best;
      }
    }

  // Walk the table, taking the first best step each time
  std::vector<std::pair<int, int>> order;
  int best = INT_MAX, bu = 0, bo = 0;
  for (int u = 0; u < n; ++u)
    for (int o = 0; o < 2; ++o)
      if (at(1 << u, u, o) < best) { best = at(1 << u, u, o); bu = u; bo = o; }
  int mask = 1 << bu;
  order.push_back({bu, bo});
  while (mask != states - 1) {
    auto [u, o] = order.back();
    const std::string& right = ends(f[u], o).right;
    int target = at(mask, u, o), nv = -1, np = 0;
    for (int v = 0; v < n && nv < 0; ++v) {
      if (mask & (1 << v)) continue;
      for (int p = 0; p < 2; ++p)
        if ((ends(f[v], p).left == right ? 0 : 1) + at(mask | (1 << v), v, p) == target) { nv = v; np = p; break; }
    }
    order.push_back({nv, np});
    mask |= 1 << nv;
  }
  return order;
}

// Greedy order for large rows: extend the chain with the first unit that shares
std::vector<std::pair<int, int>> greedy_order(const std::vector<Finger>& f) {
  const int n = int(f.size());
  std::vector<bool> used(n, false);
  std::vector<std::pair<int, int>> order;
  order.push_back({0, 0});
  used[0] = true;
  for (int k = 1; k < n; ++k) {
    auto [u, o] = order.back();
    const std::string& right = ends(f[u], o).right;
    int nv = -1, np = 0;
    for (int v = 0; v < n && nv < 0; ++v) {
      if (used[v]) continue;
      for (int p = 0; p < 2; ++p)
        if (ends(f[v], p).left == right) { nv = v; np = p; break; }
    }
    if (nv < 0)
      for (int v = 0; v < n; ++v)
        if (!used[v]) { nv = v; break; }
    order.push_back({nv, np});
    used[nv] = true;
  }
  return order;
}

Coord ceil_div(Coord a, Coord b) { return (a + b - 1) / b; }

}  // namespace

std::vector<Finger> make_fingers(const CellSpec& spec, const Rules& rules, bool pmos) {
  auto band = rules.range(pmos ? "pmos_band" : "nmos_band");
  Coord band_height = band.second - band.first;
  Coord narrowest = rules.rule("Cnt.a") + 2 * rules.rule("Cnt.c");
  Coord grid = rules.grid();
  std::vector<Finger> fingers;
  for (size_t i = 0; i < spec.devices.size(); ++i) {
    const auto& d = spec.devices[i];
    if (d.is_pmos() != pmos) continue;
    int nf = std::max<int>(d.fingers, int(ceil_div(d.w, band_height)));
    Coord units = d.w / grid;
    for (int k = 0; k < nf; ++k) {
      Finger f;
      f.name = d.name;
      f.device = int(i);
      f.index = k;
      f.w = (units / nf + (k < units % nf ? 1 : 0)) * grid;
      f.l = d.l;
      f.gate = d.gate;
      f.left = d.source;
      f.right = d.drain;
      if (f.w < narrowest) throw Error("device " + d.name + " is too narrow for a contact in each finger");
      fingers.push_back(f);
    }
  }
  return fingers;
}

Row order_row(std::vector<Finger> fingers, bool pmos, const Rules& rules) {
  Row row;
  row.pmos = pmos;
  if (fingers.empty()) return row;

  // Sort into canonical order, so that the input order never matters
  std::sort(fingers.begin(), fingers.end(), [](const Finger& a, const Finger& b) {
    return a.name != b.name ? a.name < b.name : a.index < b.index;
  });
  row.exact = int(fingers.size()) <= rules.generator_int("exact_search_limit");
  auto order = row.exact ? exact_order(fingers) : greedy_order(fingers);

  // Columns between islands and between a contact and a gate
  Coord pitch = rules.length("metal2_pitch");
  Coord edge = rules.rule("Cnt.a") / 2 + rules.rule("Cnt.c");
  Coord island_gap = std::max({2 * edge + rules.rule("Act.b"), rules.rule("M1.a") + rules.rule("M1.b"),
                               rules.rule("Cnt.a") + rules.rule("Cnt.b")});
  int break_columns = int(ceil_div(island_gap, pitch));

  auto add = [&](ColumnKind kind, const std::string& net, int finger, Coord w) {
    Column c;
    c.kind = kind;
    c.net = net;
    c.finger = finger;
    c.w = w;
    row.columns.push_back(c);
  };
  for (size_t k = 0; k < order.size(); ++k) {
    auto [u, o] = order[k];
    Finger f = fingers[u];
    if (o) std::swap(f.left, f.right);
    int gate_columns = int(ceil_div(f.l / 2 + rules.rule("Cnt.f") + rules.rule("Cnt.a") / 2, pitch));
    if (k == 0 || row.columns.back().net != f.left) {
      if (k > 0) {
        ++row.breaks;
        for (int e = 1; e < break_columns; ++e) add(ColumnKind::Empty, "", -1, 0);
      }
      add(ColumnKind::Diffusion, f.left, -1, f.w);
    } else {
      row.columns.back().w = std::max(row.columns.back().w, f.w);
    }
    int index = int(row.fingers.size());
    row.fingers.push_back(f);
    for (int e = 1; e < gate_columns; ++e) add(ColumnKind::Diffusion, "", -1, f.w);
    add(ColumnKind::Gate, f.gate, index, f.w);
    for (int e = 1; e < gate_columns; ++e) add(ColumnKind::Diffusion, "", -1, f.w);
    add(ColumnKind::Diffusion, f.right, -1, f.w);
  }
  return row;
}

namespace {

// Gate columns of the two rows that would crowd each other's contacts
bool gates_clash(const Row& n, const Row& p, int shift, const Rules& rules) {
  Coord pitch = rules.length("metal2_pitch");
  Coord space = rules.rule("Gat.b");
  for (size_t i = 0; i < n.columns.size(); ++i) {
    if (n.columns[i].kind != ColumnKind::Gate) continue;
    for (size_t j = 0; j < p.columns.size(); ++j) {
      if (p.columns[j].kind != ColumnKind::Gate) continue;
      long distance = std::labs(long(i) - (long(j) + shift));
      if (distance == 0 && n.columns[i].net == p.columns[j].net) continue;
      Coord half = (n.fingers[n.columns[i].finger].l + p.fingers[p.columns[j].finger].l) / 2;
      if (Coord(distance) * pitch - half < space) return true;
    }
  }
  return false;
}

void shift_row(Row& row, int by) {
  std::vector<Column> columns(size_t(std::max(by, 0)));
  columns.insert(columns.end(), row.columns.begin(), row.columns.end());
  row.columns = columns;
}

}  // namespace

Placement place(const CellSpec& spec, const Rules& rules) {
  Placement pl;
  pl.nmos = order_row(make_fingers(spec, rules, false), false, rules);
  pl.pmos = order_row(make_fingers(spec, rules, true), true, rules);

  // Choose the pMOS row's direction and shift: most shared gate columns, then narrowest,
  // then as ordered, then smallest shift
  int ln = int(pl.nmos.columns.size()), lp = int(pl.pmos.columns.size());
  int best_shift = 0, best_aligned = -1, best_width = INT_MAX;
  bool best_reversed = false;
  Row reversed = pl.pmos;
  std::reverse(reversed.columns.begin(), reversed.columns.end());
  for (bool flip : {false, true}) {
    const Row& p = flip ? reversed : pl.pmos;
    for (int d = 0; d <= ln + lp; ++d)
      for (int shift : {d, -d}) {
        if (d == 0 && shift != d) continue;
        if (gates_clash(pl.nmos, p, shift, rules)) continue;
        int aligned = 0;
        for (int j = 0; j < lp; ++j) {
          int i = j + shift;
          if (i < 0 || i >= ln) continue;
          const auto& a = pl.nmos.columns[i];
          const auto& b = p.columns[j];
          if (a.kind == ColumnKind::Gate && b.kind == ColumnKind::Gate && a.net == b.net) ++aligned;
        }
        int width = std::max(ln, lp + shift) - std::min(0, shift);
        if (aligned > best_aligned || (aligned == best_aligned && width < best_width)) {
          best_aligned = aligned;
          best_width = width;
          best_shift = shift;
          best_reversed = flip;
        }
      }
  }
  if (best_reversed) pl.pmos = reversed;
  if (best_shift >= 0) shift_row(pl.pmos, best_shift);
  else shift_row(pl.nmos, -best_shift);
  pl.columns = int(std::max(pl.nmos.columns.size(), pl.pmos.columns.size()));
  pl.nmos.columns.resize(size_t(pl.columns));
  pl.pmos.columns.resize(size_t(pl.columns));

  // Contact every diffusion whose net reaches anything but its own strip
  std::map<std::string, int> uses;
  for (const Row* row : {&pl.nmos, &pl.pmos})
    for (const auto& c : row->columns)
      if (!c.net.empty()) ++uses[c.net];
  for (Row* row : {&pl.nmos, &pl.pmos})
    for (auto& c : row->columns)
      if (c.kind == ColumnKind::Diffusion && !c.net.empty())
        c.contacted = spec.pin(c.net) != nullptr || uses[c.net] > 1;
  return pl;
}

}  // namespace oxtrel
