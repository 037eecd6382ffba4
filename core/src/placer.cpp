// Placer
#include "oxtrel/placer.hpp"

#include "search.hpp"

#include <algorithm>
#include <climits>
#include <cstdint>
#include <functional>
#include <map>
#include <numeric>
#include <set>
#include <tuple>
#include <unordered_map>

namespace oxtrel {

namespace detail {




// Fewest diffusion breaks still needed to lay the fingers outside used, when the row so far ends on net end.
// Every connected part of the remaining graph needs max(1, odd / 2) chains (Euler), and the chain that is
// open counts as a pendant edge on its end net.
int count_breaks(const RowProblem& p, std::uint64_t used, int end) {
  const int n = p.nets + 1;
  int parent[130], odd[130];
  bool edge[130];
  for (int v = 0; v < n; ++v) { parent[v] = v; odd[v] = 0; edge[v] = false; }
  auto find = [&](int v) {
    while (parent[v] != v) v = parent[v] = parent[parent[v]];
    return v;
  };
  auto join = [&](int a, int b) {
    parent[find(a)] = find(b);
    odd[a] ^= 1;
    odd[b] ^= 1;
    edge[a] = edge[b] = true;
  };
  for (size_t k = 0; k < p.fingers.size(); ++k)
    if (!(used >> k & 1)) join(p.left[k], p.right[k]);
  if (end >= 0) join(end, n - 1);
  int odd_count[130] = {0};
  bool has_edge[130] = {false};
  for (int v = 0; v < n; ++v) {
    odd_count[find(v)] += odd[v];
    has_edge[find(v)] |= edge[v];
  }
  int chains = 0;
  for (int v = 0; v < n; ++v)
    if (find(v) == v && has_edge[v]) chains += std::max(1, odd_count[v] / 2);
  return std::max(0, chains - 1);
}

int future_breaks(const RowProblem& p, std::uint64_t used, int end) {
  auto key = std::make_pair(used, end);
  auto it = p.breaks_memo.find(key);
  if (it != p.breaks_memo.end()) return it->second;
  int breaks = count_breaks(p, used, end);
  p.breaks_memo.emplace(key, breaks);
  return breaks;
}



Laid lay(const RowProblem& p, const std::vector<Unit>& units, const Grid& grid) {
  Laid out;
  int end = 0, end_net = -1;
  for (size_t k = 0; k < units.size(); ++k) {
    int f = units[k].finger;
    int from = units[k].flip ? p.right[f] : p.left[f];
    int to = units[k].flip ? p.left[f] : p.right[f];
    int start = end;
    if (k > 0 && from != end_net) start = end + grid.break_columns;
    out.gates.push_back({start + p.gate_columns[f], p.gate[f], p.fingers[f].l});
    end = start + 2 * p.gate_columns[f];
    end_net = to;
  }
  out.length = units.empty() ? 0 : end + 1;
  return out;
}

// Every ordering of a row with the fewest breaks, identical fingers taken once, up to a limit
std::vector<std::vector<Unit>> all_orders(const RowProblem& p, size_t limit, bool& complete, std::vector<int> visit) {
  std::vector<std::vector<Unit>> out;
  complete = true;
  const int n = int(p.fingers.size());
  if (n == 0) return {{}};
  if (visit.empty()) {
    visit.resize(size_t(n));
    std::iota(visit.begin(), visit.end(), 0);
  }
  const int best = future_breaks(p, 0, -1);
  std::vector<Unit> path;
  std::function<void(std::uint64_t, int, int)> walk = [&](std::uint64_t used, int end, int breaks) {
    if (!complete) return;
    if (int(path.size()) == n) {
      if (out.size() >= limit) { complete = false; return; }
      out.push_back(path);
      return;
    }
    for (int f : visit) {
      if (used >> f & 1) continue;
      if (f > 0 && p.kind[f - 1] == p.kind[f] && !(used >> (f - 1) & 1)) continue;
      if (!p.may_follow(path.empty() ? -1 : path.back().finger, used, f)) continue;
      for (int flip = 0; flip < 2; ++flip) {
        if (flip && p.left[f] == p.right[f]) continue;
        int from = flip ? p.right[f] : p.left[f], to = flip ? p.left[f] : p.right[f];
        int added = end >= 0 && from != end ? 1 : 0;
        std::uint64_t next = used | (std::uint64_t(1) << f);
        if (breaks + added + future_breaks(p, next, to) != best) continue;
        path.push_back({f, flip != 0});
        walk(next, to, breaks + added);
        path.pop_back();
      }
    }
  };
  walk(0, -1, 0);
  return out;
}





bool better(const State& a, const State& b) {
  if (a.overhang != b.overhang) return a.overhang < b.overhang;
  return a.aligned > b.aligned;
}



std::vector<Outcome> LongSearch::run() {
  const int n = int(row_.fingers.size());
  const int best = future_breaks(row_, 0, -1);
  const bool has_block = !block_.gates.empty() || block_.length > 0;
  layers_.assign(size_t(n + 1), {});

  // Layer 0: nothing laid; the block may hang off the left
  {
    std::unordered_map<Key, int, KeyHash> index;
    State start;
    add(layers_[0], index, start);
    if (has_block)
      for (int column = -(block_.length - 1); column <= widest_jump_; ++column) {
        State s = start;
        s.block = column;
        s.placed_at = column;
        s.overhang = std::max(0, -column);
        settle(s);
        add(layers_[0], index, s);
      }
  }

  for (int k = 0; k < n; ++k) {
    auto& layer = layers_[size_t(k)];

    // Keep the best states of a long row
    if (layer.size() > beam_) {
      std::vector<int> order(layer.size());
      std::iota(order.begin(), order.end(), 0);
      std::stable_sort(order.begin(), order.end(), [&](int a, int b) { return better(layer[size_t(a)], layer[size_t(b)]); });
      std::vector<State> kept;
      for (size_t i = 0; i < beam_; ++i) kept.push_back(layer[size_t(order[i])]);
      layer = kept;
    }

    std::unordered_map<Key, int, KeyHash> index;
    auto& next = layers_[size_t(k + 1)];
    for (int si = 0; si < int(layer.size()); ++si) {
      const State s = layer[size_t(si)];
      for (int f = 0; f < n; ++f) {
        if (s.used >> f & 1) continue;
        if (f > 0 && row_.kind[f - 1] == row_.kind[f] && !(s.used >> (f - 1) & 1)) continue;
        if (!row_.may_follow(s.last, s.used, f)) continue;
        for (int flip = 0; flip < 2; ++flip) {
          if (flip && row_.left[f] == row_.right[f]) continue;
          int from = flip ? row_.right[f] : row_.left[f], to = flip ? row_.left[f] : row_.right[f];
          bool broken = s.last >= 0 && from != s.end_net;
          std::uint64_t used = s.used | (std::uint64_t(1) << f);
          if (s.breaks + broken + future_breaks(row_, used, to) != best) continue;
          int start = s.last < 0 ? 0 : broken ? s.end + grid_.break_columns : s.end;
          int gate_column = start + row_.gate_columns[f];
          State t = s;
          if (!meet(s, gate_column, row_.gate[f], row_.fingers[size_t(f)].l, t.aligned)) continue;
          t.used = used;
          t.last = f;
          t.flip = flip != 0;
          t.end = start + 2 * row_.gate_columns[f];
          t.end_net = to;
          t.breaks = s.breaks + broken;
          t.parent = si;
          t.unit = f * 2 + flip;
          settle(t);
          add(next, index, t);
        }
      }
    }

    // The block may go down at the new end of the row
    if (has_block) {
      size_t count = next.size();
      for (size_t si = 0; si < count; ++si) {
        if (next[si].block != kUnplaced) continue;
        for (int delta = 0; delta < widest_jump_; ++delta) {
          State t;
          if (!place_block(next[si], next[si].end + delta, t)) continue;
          add(next, index, t);
        }
      }
    }
  }

  // Finished orderings with the block down; it was last offered at the row's end
  std::vector<Outcome> out;
  const auto& last = layers_[size_t(n)];
  for (int si = 0; si < int(last.size()); ++si) {
    const State& s = last[size_t(si)];
    if (has_block && s.block == kUnplaced) continue;
    Outcome o;
    int length = n ? s.end + 1 : 0;
    o.block = s.block == kUnplaced ? kUnplaced : s.placed_at;
    o.overhang = s.overhang;
    o.aligned = s.aligned;
    o.length = length;
    int right = s.block == kUnplaced ? length : std::max(length, s.placed_at + block_.length);
    o.width = right + s.overhang;

    // Walk back to the first layer
    for (int layer = n, at = si; layer > 0; --layer) {
      const State& x = layers_[size_t(layer)][size_t(at)];
      o.order.push_back({x.unit / 2, (x.unit % 2) != 0});
      at = x.parent;
    }
    std::reverse(o.order.begin(), o.order.end());
    out.push_back(o);
  }
  return out;
}

// Columns of a row laid from its ordering, starting at column offset
Row build_row(const RowProblem& p, const std::vector<Unit>& units, const Grid& grid, int offset, int width,
              const std::vector<char>* broken) {
  Row row;
  row.pmos = p.pmos;
  row.columns.assign(size_t(offset), Column{});
  auto add = [&](ColumnKind kind, const std::string& net, int finger, Coord w) {
    Column c;
    c.kind = kind;
    c.net = net;
    c.finger = finger;
    c.w = w;
    row.columns.push_back(c);
  };
  for (size_t k = 0; k < units.size(); ++k) {
    Finger f = p.fingers[size_t(units[k].finger)];
    if (units[k].flip) std::swap(f.left, f.right);
    int gate_columns = p.gate_columns[size_t(units[k].finger)];
    if (k == 0 || (broken ? (*broken)[k] != 0 : row.columns.back().net != f.left)) {
      if (k > 0) {
        ++row.breaks;
        for (int e = 1; e < grid.break_columns; ++e) add(ColumnKind::Empty, "", -1, 0);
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
  row.columns.resize(size_t(std::max<int>(width, int(row.columns.size()))));
  return row;
}

RowProblem make_problem(const std::vector<Finger>& fingers, bool pmos, const Grid& grid, std::map<std::string, int>& nets) {
  RowProblem p;
  p.pmos = pmos;
  p.fingers = fingers;
  auto id = [&](const std::string& net) {
    auto it = nets.find(net);
    if (it != nets.end()) return it->second;
    int v = int(nets.size());
    nets[net] = v;
    return v;
  };
  for (size_t k = 0; k < fingers.size(); ++k) {
    const auto& f = fingers[k];
    p.left.push_back(id(f.left));
    p.right.push_back(id(f.right));
    p.gate.push_back(id(f.gate));
    p.gate_columns.push_back(grid.gate_columns(f.l));
    bool same = k > 0 && f.gate == fingers[k - 1].gate && f.left == fingers[k - 1].left &&
                f.right == fingers[k - 1].right && f.w == fingers[k - 1].w && f.l == fingers[k - 1].l;
    p.kind.push_back(same ? p.kind.back() : int(k));
  }
  if (fingers.size() > 64) throw Error("a row holds more than 64 fingers");
  p.nets = int(nets.size());
  if (p.nets > 128) throw Error("a cell holds more than 128 nets");

  // Connected parts of the row's diffusion graph, numbered in finger order
  std::vector<int> parent(size_t(p.nets));
  std::iota(parent.begin(), parent.end(), 0);
  std::function<int(int)> find = [&](int v) { return parent[size_t(v)] == v ? v : parent[size_t(v)] = find(parent[size_t(v)]); };
  for (size_t k = 0; k < fingers.size(); ++k) parent[size_t(find(p.left[k]))] = find(p.right[k]);
  std::map<int, int> number;
  for (size_t k = 0; k < fingers.size(); ++k) {
    int root = find(p.left[k]);
    if (!number.count(root)) {
      number[root] = int(p.part_mask.size());
      p.part_mask.push_back(0);
    }
    p.part.push_back(number[root]);
    p.part_mask[size_t(number[root])] |= std::uint64_t(1) << k;
  }
  return p;
}

// Sum over nets of the columns between a net's first and last use
long wiring_of(const Placement& pl) {
  std::map<std::string, std::pair<int, int>> span;
  for (const Row* row : {&pl.nmos, &pl.upper, &pl.pmos})
    for (int c = 0; c < int(row->columns.size()); ++c) {
      const auto& net = row->columns[size_t(c)].net;
      if (net.empty()) continue;
      auto it = span.find(net);
      if (it == span.end()) span[net] = {c, c};
      else it->second = {std::min(it->second.first, c), std::max(it->second.second, c)};
    }
  long total = 0;
  for (const auto& [net, s] : span) total += s.second - s.first;
  return total;
}

// Gates of the two rows never crowd each other; counts the columns whose gates share one net
bool gates_apart(const Placement& pl, const Grid& grid, int& aligned) {
  aligned = 0;
  Coord longest = 0;
  for (const Row* row : {&pl.nmos, &pl.pmos})
    for (const auto& f : row->fingers) longest = std::max(longest, f.l);
  const int reach = int(ceil_div(grid.gate_space + longest, grid.pitch));
  for (int c = 0; c < pl.columns; ++c) {
    const Column& n = pl.nmos.columns[size_t(c)];
    if (n.kind != ColumnKind::Gate) continue;
    for (int d = std::max(0, c - reach); d <= std::min(pl.columns - 1, c + reach); ++d) {
      const Column& p = pl.pmos.columns[size_t(d)];
      if (p.kind != ColumnKind::Gate) continue;
      Coord ln = pl.nmos.fingers[size_t(n.finger)].l, lp = pl.pmos.fingers[size_t(p.finger)].l;
      if (grid.clash(std::abs(c - d), ln, lp, n.net == p.net)) return false;
      if (c == d) ++aligned;
    }
  }
  return true;
}

std::string signature(const Placement& pl) {
  std::string s;
  for (const Row* row : {&pl.nmos, &pl.pmos}) {
    for (const auto& c : row->columns)
      s += std::to_string(int(c.kind)) + ":" + c.net + ":" + std::to_string(c.w) + " ";
    s += "|";
  }
  return s;
}


// A rank for every net that follows from the circuit alone: pins keep their names, and internal nets are told
// apart by the devices around them, refined until no more nets separate. Only nets that nothing in the
// circuit tells apart keep their names as the last word.
std::map<std::string, int> net_ranks(const CellSpec& spec) {
  std::map<std::string, std::string> colour;
  for (const auto& p : spec.pins) colour[p.name] = "pin " + p.name;
  for (const auto& n : spec.internal) colour[n] = "internal";
  auto ranks = [&]() {
    std::map<std::string, int> index;
    for (const auto& [net, c] : colour) index[c] = 0;
    int k = 0;
    for (auto& [c, i] : index) i = k++;
    std::map<std::string, int> out;
    for (const auto& [net, c] : colour) out[net] = index[c];
    return out;
  };
  auto distinct = [](const std::map<std::string, int>& r) {
    std::set<int> values;
    for (const auto& [net, value] : r) values.insert(value);
    return values.size();
  };
  auto rank = ranks();
  for (size_t round = 0; round < colour.size(); ++round) {
    std::map<std::string, std::vector<std::string>> seen;
    for (const auto& d : spec.devices) {
      std::string size = d.type + " " + std::to_string(d.w) + " " + std::to_string(d.l) + " " + std::to_string(d.fingers);
      int g = rank[d.gate], a = rank[d.source], b = rank[d.drain];
      seen[d.gate].push_back("gate of " + size + " " + std::to_string(std::min(a, b)) + " " + std::to_string(std::max(a, b)));
      seen[d.source].push_back("end of " + size + " " + std::to_string(g) + " " + std::to_string(b));
      seen[d.drain].push_back("end of " + size + " " + std::to_string(g) + " " + std::to_string(a));
    }
    std::map<std::string, std::string> next;
    for (const auto& [net, c] : colour) {
      auto list = seen[net];
      std::sort(list.begin(), list.end());
      std::string text = std::to_string(rank[net]);
      for (const auto& item : list) text += "; " + item;
      next[net] = text;
    }
    size_t count = distinct(rank);
    colour = next;
    rank = ranks();
    if (distinct(rank) == count) break;
  }
  return rank;
}

}  // namespace detail

using namespace detail;

std::vector<Finger> make_fingers(const CellSpec& spec, const Rules& rules, bool pmos) {
  auto band = rules.range(pmos ? "pmos_band" : "nmos_band");
  Coord band_height = band.second - band.first;
  Coord narrowest = rules.rule("Cnt.a") + 2 * rules.rule("Cnt.c");
  Coord grid = rules.grid();
  auto rank = net_ranks(spec);
  auto before = [&](const std::string& a, const std::string& b) {
    return rank.at(a) != rank.at(b) ? rank.at(a) < rank.at(b) : a < b;
  };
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
      f.left = before(d.source, d.drain) ? d.source : d.drain;
      f.right = before(d.source, d.drain) ? d.drain : d.source;
      if (f.w < narrowest) throw Error("device " + d.name + " is too narrow for a contact in each finger");
      if (f.w > band_height) throw Error("device " + d.name + " does not fit its band in " + std::to_string(nf) + " fingers");
      fingers.push_back(f);
    }
  }

  // Order by what the circuit says, never by device name or listing order
  std::stable_sort(fingers.begin(), fingers.end(), [&](const Finger& a, const Finger& b) {
    auto key = [&](const Finger& f) { return std::make_tuple(rank.at(f.gate), rank.at(f.left), rank.at(f.right), f.w, f.l); };
    if (key(a) != key(b)) return key(a) < key(b);
    return std::tie(a.gate, a.left, a.right) < std::tie(b.gate, b.left, b.right);
  });
  return fingers;
}

Row order_row(std::vector<Finger> fingers, bool pmos, const Rules& rules) {
  Grid grid(rules);
  std::map<std::string, int> nets;
  RowProblem p = make_problem(fingers, pmos, grid, nets);
  Laid none;
  bool exact = int(fingers.size()) <= rules.generator_int("exact_search_limit");
  size_t beam = exact ? SIZE_MAX : size_t(rules.generator_int("beam_width"));
  auto outcomes = LongSearch(p, none, grid, beam).run();
  if (outcomes.empty()) throw Error("no ordering of the row was found");
  Row row = build_row(p, outcomes.front().order, grid, 0, outcomes.front().length);
  row.exact = exact;
  return row;
}

std::vector<Placement> place_one_row(const CellSpec& spec, const Rules& rules) {
  Grid grid(rules);
  std::map<std::string, int> nets;
  auto nf = make_fingers(spec, rules, false), pf = make_fingers(spec, rules, true);
  if (nf.empty() && pf.empty()) throw Error("cell " + spec.name + " has no devices to place");

  // The row with fewer fingers is laid as a block over the other
  bool p_short = pf.size() <= nf.size();
  RowProblem shorter = make_problem(p_short ? pf : nf, p_short, grid, nets);
  RowProblem longer = make_problem(p_short ? nf : pf, !p_short, grid, nets);
  const int limit = rules.generator_int("exact_search_limit");
  const size_t beam = size_t(rules.generator_int("beam_width"));
  const size_t choices = size_t(rules.generator_int("placement_choices"));

  bool complete = true;
  auto blocks = all_orders(shorter, size_t(rules.generator_int("block_orders")), complete);
  bool long_exact = int(longer.fingers.size()) <= limit;

  // Where the shorter row has too many orderings to try them all, first try those that follow the gates
  // of the longer row's own best orderings
  if (!complete) {
    Laid none;
    auto alone = LongSearch(longer, none, grid, long_exact ? SIZE_MAX : beam).run();
    std::vector<std::vector<Unit>> guided;
    for (size_t k = 0; k < alone.size() && k < 2; ++k) {
      std::map<int, int> position;
      Laid laid = lay(longer, alone[k].order, grid);
      for (const auto& g : laid.gates) position.emplace(g.net, int(position.size()));
      std::vector<int> visit(shorter.fingers.size());
      std::iota(visit.begin(), visit.end(), 0);
      auto at = [&](int f) {
        auto it = position.find(shorter.gate[size_t(f)]);
        return it == position.end() ? INT_MAX : it->second;
      };
      std::stable_sort(visit.begin(), visit.end(), [&](int a, int b) { return at(a) < at(b); });
      bool found = true;
      for (auto& order : all_orders(shorter, 1, found, visit)) guided.push_back(order);
    }
    for (auto& order : blocks)
      if (std::find(guided.begin(), guided.end(), order) == guided.end()) guided.push_back(order);
    blocks = guided;
  }

  std::vector<Placement> ranked;
  std::set<std::string> seen;
  auto keep = [&](const std::vector<Unit>& order, int length, int overhang, int block_column, int width, int aligned,
                  size_t b) {
    Row long_row = build_row(longer, order, grid, overhang, width);
    int block_at = block_column == kUnplaced ? overhang + length : block_column + overhang;
    Row short_row = build_row(shorter, blocks[b], grid, block_at, width);
    Placement pl;
    pl.nmos = p_short ? long_row : short_row;
    pl.pmos = p_short ? short_row : long_row;
    pl.columns = int(std::max(pl.nmos.columns.size(), pl.pmos.columns.size()));
    pl.nmos.columns.resize(size_t(pl.columns));
    pl.pmos.columns.resize(size_t(pl.columns));
    if (!gates_apart(pl, grid, pl.aligned) || pl.aligned < aligned) return;
    pl.wiring = wiring_of(pl);
    if (seen.insert(signature(pl)).second) ranked.push_back(pl);
  };

  for (size_t b = 0; b < blocks.size(); ++b) {
    Laid block = lay(shorter, blocks[b], grid);
    auto outcomes = LongSearch(longer, block, grid, long_exact ? SIZE_MAX : beam).run();
    std::stable_sort(outcomes.begin(), outcomes.end(), [](const Outcome& x, const Outcome& y) {
      return std::tie(x.width, y.aligned) < std::tie(y.width, x.aligned);
    });
    if (outcomes.size() > choices) outcomes.resize(choices);
    for (const auto& o : outcomes) {
      keep(o.order, o.length, o.overhang, o.block, o.width, o.aligned, b);

      // Rearrange whole connected parts for shorter wiring; the part under the block keeps its turn
      std::vector<std::vector<Unit>> parts;
      for (const auto& u : o.order) {
        if (parts.empty() || longer.part[size_t(u.finger)] != longer.part[size_t(parts.back().back().finger)]) parts.push_back({});
        parts.back().push_back(u);
      }
      const int k = int(parts.size());
      const bool inside = o.block != kUnplaced && o.overhang == 0 && o.width == o.length;
      if (k < 2 || k > 5 || !inside) continue;
      std::vector<int> starts;
      int column = 0;
      for (const auto& part : parts) {
        starts.push_back(column);
        column += lay(longer, part, grid).length + grid.break_columns - 1;
      }
      int carrier = 0;
      for (int i = 0; i < k; ++i)
        if (starts[size_t(i)] <= o.block) carrier = i;
      std::vector<int> perm(static_cast<size_t>(k));
      std::iota(perm.begin(), perm.end(), 0);
      do {
        for (int flips = 0; flips < (1 << k); ++flips) {
          if (flips >> carrier & 1) continue;
          std::vector<Unit> order;
          int block_column = 0, at = 0;
          for (int i : perm) {
            std::vector<Unit> part = parts[size_t(i)];
            if (flips >> i & 1) {
              std::reverse(part.begin(), part.end());
              for (auto& u : part) u.flip = !u.flip;
            }
            if (i == carrier) block_column = at + o.block - starts[size_t(carrier)];
            order.insert(order.end(), part.begin(), part.end());
            at += lay(longer, part, grid).length + grid.break_columns - 1;
          }
          keep(order, o.length, 0, block_column, o.width, o.aligned, b);
        }
      } while (std::next_permutation(perm.begin(), perm.end()));
    }
  }
  if (ranked.empty()) throw Error("cell " + spec.name + " has no placement without crowded gates");
  std::stable_sort(ranked.begin(), ranked.end(), [](const Placement& a, const Placement& b) {
    return std::tie(a.columns, b.aligned, a.wiring) < std::tie(b.columns, a.aligned, b.wiring);
  });

  // Contact every diffusion whose net reaches anything but its own strip
  std::vector<Placement> out;
  for (size_t k = 0; k < ranked.size() && out.size() < choices; ++k) {
    Placement pl = ranked[k];
    (p_short ? pl.nmos : pl.pmos).exact = long_exact;
    (p_short ? pl.pmos : pl.nmos).exact = complete && int(shorter.fingers.size()) <= limit;
    std::map<std::string, int> uses;
    for (const Row* row : {&pl.nmos, &pl.pmos})
      for (const auto& c : row->columns)
        if (!c.net.empty()) ++uses[c.net];
    for (Row* row : {&pl.nmos, &pl.pmos})
      for (auto& c : row->columns)
        if (c.kind == ColumnKind::Diffusion && !c.net.empty())
          c.contacted = spec.pin(c.net) != nullptr || spec.is_labelled(c.net) || uses[c.net] > 1;
    out.push_back(pl);
  }
  return out;
}

// The narrower of the placements in two tiers and in one row comes first, one row on a tie
std::vector<Placement> place_all(const CellSpec& spec, const Rules& rules) {
  auto one_row = place_one_row(spec, rules);
  auto tiered = place_tiered(spec, rules);
  if (tiered.empty()) return one_row;
  bool narrower = tiered.front().columns < one_row.front().columns;
  auto& first = narrower ? tiered : one_row;
  auto& second = narrower ? one_row : tiered;
  first.insert(first.end(), second.begin(), second.end());
  return first;
}

Placement place(const CellSpec& spec, const Rules& rules) { return place_all(spec, rules).front(); }

}  // namespace oxtrel
