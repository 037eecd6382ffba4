// Row search shared by the placers
#pragma once

#include <climits>
#include <cstdint>
#include <functional>
#include <map>
#include <string>
#include <unordered_map>
#include <vector>

#include "oxtrel/placer.hpp"

namespace oxtrel::detail {

inline Coord ceil_div(Coord a, Coord b) { return (a + b - 1) / b; }

// Column counts and spacings that follow from the rules
struct Grid {
  Coord pitch = 0, gate_space = 0, contact_reach = 0;
  int break_columns = 1;

  explicit Grid(const Rules& rules) {
    pitch = rules.length("metal2_pitch");
    gate_space = rules.rule("Gat.b");
    contact_reach = rules.rule("Cnt.f") + rules.rule("Cnt.a") / 2;
    Coord edge = rules.rule("Cnt.a") / 2 + rules.rule("Cnt.c");
    Coord island_gap = std::max({2 * edge + rules.rule("Act.b"), rules.rule("M1.a") + rules.rule("M1.b"),
                                 rules.rule("Cnt.a") + rules.rule("Cnt.b")});
    break_columns = int(ceil_div(island_gap, pitch));
  }

  // Columns from a diffusion contact to the gate beside it
  int gate_columns(Coord l) const { return int(ceil_div(l / 2 + contact_reach, pitch)); }

  // Gates of two rows this many columns apart crowd each other's poly
  bool clash(int distance, Coord l1, Coord l2, bool same_net) const {
    if (distance == 0) return !same_net;
    return Coord(distance) * pitch - (l1 + l2) / 2 < gate_space;
  }
};

// A row as a multigraph: nets are vertices, fingers are edges
struct RowProblem {
  bool pmos = false;
  std::vector<Finger> fingers;
  std::vector<int> left, right, gate, kind, gate_columns, part;
  std::vector<std::uint64_t> part_mask;  // fingers of each connected part
  int nets = 0;

  struct PairHash {
    size_t operator()(const std::pair<std::uint64_t, int>& k) const {
      return std::hash<std::uint64_t>()(k.first * 131 + std::uint64_t(k.second + 1));
    }
  };
  mutable std::unordered_map<std::pair<std::uint64_t, int>, int, PairHash> breaks_memo;

  // A row is laid one connected part after another, which never costs a break
  bool may_follow(int last, std::uint64_t used, int f) const {
    if (last < 0 || part[size_t(f)] == part[size_t(last)]) return true;
    std::uint64_t mine = part_mask[size_t(part[size_t(last)])];
    return (used & mine) == mine;
  }
};

struct Unit {
  int finger = 0;
  bool flip = false;
  bool operator==(const Unit& o) const { return finger == o.finger && flip == o.flip; }
};

// Gate columns of a laid row, with their nets and lengths
struct Gate {
  int column, net;
  Coord l;
};

struct Laid {
  std::vector<Gate> gates;
  int length = 0;   // columns
};

// Search over the longer row's orderings with the shorter row laid as a block at some column
constexpr int kUnplaced = INT_MIN, kBehind = INT_MIN + 1;

Laid lay(const RowProblem& p, const std::vector<Unit>& units, const Grid& grid);

// Every ordering of a row with the fewest breaks, identical fingers taken once, up to a limit
std::vector<std::vector<Unit>> all_orders(const RowProblem& p, size_t limit, bool& complete, std::vector<int> visit = {});

struct State {
  std::uint64_t used = 0;
  int last = -1;
  bool flip = false;
  int block = kUnplaced;  // first column of the shorter row's block, or kBehind once it is passed
  int placed_at = 0;      // first column of the block once placed
  int end = 0;            // column of the row's last diffusion
  int end_net = -1;
  int breaks = 0;
  int overhang = 0;       // columns of the block left of column 0
  int aligned = 0;
  int parent = -1;        // index in the previous layer
  int unit = -1;          // finger appended, times two, plus its flip
};

struct Key {
  std::uint64_t used;
  int last, flip, block;
  bool operator==(const Key& o) const {
    return used == o.used && last == o.last && flip == o.flip && block == o.block;
  }
};

struct KeyHash {
  size_t operator()(const Key& k) const {
    size_t h = std::hash<std::uint64_t>()(k.used);
    h ^= size_t(k.last + 1) * 0x9e3779b97f4a7c15ULL + (h << 6) + (h >> 2);
    h ^= size_t(k.flip) * 0x85ebca6bULL + (h << 6) + (h >> 2);
    h ^= size_t(unsigned(k.block)) * 0xc2b2ae35ULL + (h << 6) + (h >> 2);
    return h;
  }
};

struct Outcome {
  std::vector<Unit> order;
  int block = 0, overhang = 0, aligned = 0, length = 0, width = 0;
};

bool better(const State& a, const State& b);
int future_breaks(const RowProblem& p, std::uint64_t used, int end);

class LongSearch {
 public:
  LongSearch(const RowProblem& row, const Laid& block, const Grid& grid, size_t beam)
      : row_(row), block_(block), grid_(grid), beam_(beam) {
    Coord longest = 0;
    for (const auto& f : row.fingers) longest = std::max(longest, f.l);
    for (const auto& g : block.gates) longest = std::max(longest, g.l);
    reach_ = int(ceil_div(grid.gate_space + longest, grid.pitch));
    for (int f = 0; f < int(row.fingers.size()); ++f) widest_jump_ = std::max(widest_jump_, grid.break_columns + 2 * row.gate_columns[f]);
  }

  std::vector<Outcome> run();

 private:
  const RowProblem& row_;
  const Laid& block_;
  const Grid& grid_;
  size_t beam_;
  int reach_ = 1, widest_jump_ = 1;
  std::vector<std::vector<State>> layers_;

  // Gate of the row at a column against the block; false on a clash
  bool meet(const State& s, int column, int net, Coord l, int& aligned) const {
    if (s.block == kUnplaced || s.block == kBehind) return true;
    for (const auto& g : block_.gates) {
      int distance = std::abs(g.column + s.block - column);
      if (distance > reach_) continue;
      bool same = g.net == net;
      if (grid_.clash(distance, l, g.l, same)) return false;
      if (distance == 0) ++aligned;
    }
    return true;
  }

  void settle(State& s) const {
    if (s.block == kUnplaced || s.block == kBehind || block_.gates.empty()) return;
    int last_gate = s.block + block_.gates.back().column;
    if (last_gate + reach_ < s.end + 1 && s.block + block_.length - 1 <= s.end) s.block = kBehind;
  }

  void add(std::vector<State>& layer, std::unordered_map<Key, int, KeyHash>& index, const State& s) const {
    Key key{s.used, s.last, s.flip, s.block};
    auto it = index.find(key);
    if (it == index.end()) {
      index.emplace(key, int(layer.size()));
      layer.push_back(s);
    } else if (better(s, layer[size_t(it->second)])) {
      layer[size_t(it->second)] = s;
    }
  }

  // Put the block down at column block, if it clears the row's last gate
  bool place_block(const State& s, int column, State& out) const {
    out = s;
    out.block = column;
    out.placed_at = column;
    out.overhang = std::max(0, -column);
    if (s.last >= 0) {
      int gate_column = s.end - row_.gate_columns[size_t(s.last)];
      for (const auto& g : block_.gates) {
        int distance = std::abs(g.column + column - gate_column);
        if (distance <= reach_ && grid_.clash(distance, row_.fingers[size_t(s.last)].l, g.l, g.net == row_.gate[size_t(s.last)]))
          return false;
      }
    }
    settle(out);
    return true;
  }
};

// Columns of a row laid from its ordering, starting at column offset; breaks where given, else where nets differ
Row build_row(const RowProblem& p, const std::vector<Unit>& units, const Grid& grid, int offset, int width,
              const std::vector<char>* broken = nullptr);
RowProblem make_problem(const std::vector<Finger>& fingers, bool pmos, const Grid& grid, std::map<std::string, int>& nets);

// Sum over nets of the columns between a net's first and last use, over every row
long wiring_of(const Placement& pl);

// Ranks of nets that follow from the circuit alone
std::map<std::string, int> net_ranks(const CellSpec& spec);

}  // namespace oxtrel::detail
