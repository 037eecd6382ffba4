// Grid maze router with negotiated congestion
#include "oxtrel/router.hpp"

#include <algorithm>
#include <cmath>
#include <functional>
#include <limits>
#include <map>
#include <numeric>
#include <queue>
#include <sstream>

namespace oxtrel {

namespace {

enum Layer { M1 = 0, M2 = 1 };

struct Grid {
  int columns = 0, tracks = 0;
  std::vector<Coord> x, y;
  int size() const { return 2 * columns * tracks; }
  int id(int layer, int j, int i) const { return (layer * tracks + j) * columns + i; }
  int layer(int v) const { return v / (columns * tracks); }
  int track(int v) const { return (v / columns) % tracks; }
  int column(int v) const { return v % columns; }
};

Coord spacing_to(const Rect& shape, const Rules& rules) {
  if (shape.layer == "Metal2") return rules.rule("M2.b");
  Coord narrow = std::min(shape.box.width(), shape.box.height());
  return narrow > rules.rule("M1.e.w") ? rules.rule("M1.e") : rules.rule("M1.b");
}

bool too_close(const Box& a, const Box& b, Coord space) {
  return gap_squared(a, b) < double(space) * double(space);
}

struct UnionFind {
  std::vector<int> parent;
  explicit UnionFind(int n) : parent(size_t(n)) { std::iota(parent.begin(), parent.end(), 0); }
  int find(int a) { return parent[a] == a ? a : parent[a] = find(parent[a]); }
  void join(int a, int b) { parent[find(a)] = find(b); }
};

class Router {
 public:
  Router(const RouteProblem& p, const Rules& r) : problem_(p), rules_(r) {}
  RouteResult run();

 private:
  const RouteProblem& problem_;
  const Rules& rules_;
  Grid grid_;
  std::map<std::string, int> net_id_;
  std::vector<std::string> net_name_;
  // usable[net][node]: the net may put a wire on the node
  std::vector<std::vector<char>> wire_ok_, via_ok_;
  // edge_ok[net][edge]: edges 0 = right, 1 = up, 2 = via, keyed by the lower node
  std::vector<std::vector<char>> edge_ok_[3];
  std::vector<std::vector<std::vector<int>>> groups_;  // per net: node lists of joined fixed shapes
  std::vector<char> access_;                            // Metal1 nodes that are pin access points
  std::vector<std::vector<char>> m2_blocked_;           // per net: 1 where Metal2 costs more, 2 where it may not go
  std::vector<char> pin_guarded_;                       // per net: a pin whose access points are held outright
  std::vector<double> history_;
  std::vector<int> occupancy_;
  std::vector<int> shadowed_;                           // nets whose via pads claim the node
  Coord hw1_ = 0, hw2_ = 0;
  int m2_step_ = 2;

  // Rule values and costs read once, since the searches use them in their inner loops
  Coord m1_space_ = 0, m2_space_ = 0, pitch_ = 0;
  double via_step_ = 0, m2_factor_ = 1;
  struct Fixed {
    int layer, net;
    Box box;
    Coord space;
  };
  std::vector<Fixed> fixed_;
  Box pad1_, pad2_;  // Via1 pads about the origin
  std::pair<Coord, Coord> keepout_;

  void build_grid();
  Box wire_box(int v) const;
  Box via_box(int v) const;
  Box edge_box(int u, int v) const;
  bool box_ok(int net, const Box& box, int layer, bool connects) const;
  bool edge_allowed(int net, int u, int v) const;
  // Up to five neighbours of a node: along the row, along the column and through a via
  struct Around {
    int node[5];
    int count = 0;
    const int* begin() const { return node; }
    const int* end() const { return node + count; }
  };
  Around neighbours(int v) const;
  double step_cost(int u, int v) const;
  std::vector<int> search(int net, const std::vector<int>& from, const std::vector<char>& target,
                          double present) const;
  struct NetRoute {
    std::vector<int> nodes;
    std::vector<int> shadows;
    std::vector<std::pair<int, int>> edges;
  };
  NetRoute route_net(int net, double present);
  bool has_access(int net, const NetRoute& route) const;
  std::vector<int> shadow(int m2) const;
  int shadow_use(int m2) const;
  bool keep_access_clear(const std::vector<NetRoute>& routes, bool routed);
};

void Router::build_grid() {
  Coord pitch = rules_.length("metal2_pitch"), offset = rules_.length("metal2_offset");
  Coord tpitch = rules_.length("metal1_pitch");
  if (problem_.width % pitch != 0) throw Error("cell width is not a whole number of sites");
  grid_.columns = int(problem_.width / pitch);
  grid_.tracks = int(problem_.height / tpitch) + 1;
  for (int i = 0; i < grid_.columns; ++i) grid_.x.push_back(offset + pitch * i);
  for (int j = 0; j < grid_.tracks; ++j) grid_.y.push_back(tpitch * j);
  hw1_ = rules_.rule("M1.a") / 2;
  hw2_ = rules_.rule("M2.a") / 2;
  m2_step_ = rules_.count("metal2_row_step");
  m1_space_ = rules_.rule("M1.b");
  m2_space_ = rules_.rule("M2.b");
  pitch_ = rules_.length("metal2_pitch");
  via_step_ = rules_.generator_real("via_cost") * double(tpitch);
  m2_factor_ = rules_.generator_real("metal2_cost");
  pad1_ = via_pad("Metal1", 0, 0, rules_);
  pad2_ = via_pad("Metal2", 0, 0, rules_);
  keepout_ = phase_keepout(rules_);
}

Box Router::wire_box(int v) const {
  Coord x = grid_.x[grid_.column(v)], y = grid_.y[grid_.track(v)];
  Coord hw = grid_.layer(v) == M1 ? hw1_ : hw2_;
  return {x - hw, y - hw, x + hw, y + hw};
}

Box Router::via_box(int v) const {
  const Box& pad = grid_.layer(v) == M1 ? pad1_ : pad2_;
  Coord x = grid_.x[grid_.column(v)], y = grid_.y[grid_.track(v)];
  return {x + pad.x0, y + pad.y0, x + pad.x1, y + pad.y1};
}

Box Router::edge_box(int u, int v) const {
  Box a = wire_box(u), b = wire_box(v);
  return {std::min(a.x0, b.x0), std::min(a.y0, b.y0), std::max(a.x1, b.x1), std::max(a.y1, b.y1)};
}

// A box is usable by a net when it keeps its space to every other net's shape, and
// either joins or keeps its space to the net's own shapes (no notch)
bool Router::box_ok(int net, const Box& box, int layer, bool connects) const {
  Coord margin = (layer == M1 ? m1_space_ : m2_space_) / 2;
  if (box.x0 < margin || box.x1 > problem_.width - margin) return false;
  if (layer == M2 && box.y1 > keepout_.first && box.y0 < keepout_.second) return false;
  if (layer == M1)
    for (const auto& pad : problem_.landings)
      if (too_close(box, pad, m1_space_)) return false;
  for (const auto& f : fixed_) {
    if (f.layer != layer) continue;
    bool same = f.net == net;
    if (same && box.overlaps(f.box)) continue;
    if (same && connects && box.touches(f.box)) continue;

    // A gap straight across to the net's own shape can be bridged afterwards, a corner gap cannot
    bool facing = (box.x0 < f.box.x1 && f.box.x0 < box.x1) || (box.y0 < f.box.y1 && f.box.y0 < box.y1);
    if (same && facing) continue;
    if (too_close(box, f.box, f.space)) return false;
  }
  return true;
}

Router::Around Router::neighbours(int v) const {
  Around out;
  int L = grid_.layer(v), j = grid_.track(v), i = grid_.column(v);
  int step = L == M1 ? 1 : m2_step_;
  if (i > 0) out.node[out.count++] = grid_.id(L, j, i - 1);
  if (i + 1 < grid_.columns) out.node[out.count++] = grid_.id(L, j, i + 1);
  if (j >= step) out.node[out.count++] = grid_.id(L, j - step, i);
  if (j + step < grid_.tracks) out.node[out.count++] = grid_.id(L, j + step, i);
  out.node[out.count++] = grid_.id(1 - L, j, i);
  return out;
}

bool Router::edge_allowed(int net, int u, int v) const {
  int a = std::min(u, v), b = std::max(u, v);
  int kind;
  if (grid_.layer(a) != grid_.layer(b)) kind = 2;
  else if (grid_.track(a) == grid_.track(b)) kind = 0;
  else kind = 1;
  return edge_ok_[kind][size_t(net)][size_t(a)] != 0;
}

double Router::step_cost(int u, int v) const {
  if (grid_.layer(u) != grid_.layer(v)) return via_step_;
  Coord length = grid_.column(u) == grid_.column(v) ? std::llabs(grid_.y[grid_.track(u)] - grid_.y[grid_.track(v)]) : pitch_;
  return double(length) * (grid_.layer(u) == M2 ? m2_factor_ : 1.0);
}

std::vector<int> Router::search(int net, const std::vector<int>& from, const std::vector<char>& target,
                                double present) const {
  const int n = grid_.size();
  std::vector<int> targets;
  for (int v = 0; v < n; ++v)
    if (target[size_t(v)]) targets.push_back(v);
  if (targets.empty()) return {};
  std::vector<double> estimate(size_t(n), -1.0);
  auto heuristic = [&](int v) {
    double& best = estimate[size_t(v)];
    if (best >= 0) return best;
    best = std::numeric_limits<double>::infinity();
    for (int t : targets) {
      double d = double(std::llabs(grid_.x[grid_.column(v)] - grid_.x[grid_.column(t)]) +
                        std::llabs(grid_.y[grid_.track(v)] - grid_.y[grid_.track(t)]));
      best = std::min(best, d);
    }
    return best;
  };

  // States are a node and the direction it was entered in (0 along a row, 1 along a column, 2 by a via), so
  // that a turn costs extra and wires stay straight instead of stepping diagonally
  const double bend = rules_.generator_real("bend_cost") * double(rules_.length("metal1_pitch"));
  const double crowding = rules_.generator_real("access_cost") * double(rules_.length("metal1_pitch"));
  auto direction = [&](int u, int v) {
    return grid_.layer(u) != grid_.layer(v) ? 2 : grid_.track(u) == grid_.track(v) ? 0 : 1;
  };
  std::vector<double> cost(size_t(n) * 3, std::numeric_limits<double>::infinity());
  std::vector<int> parent(size_t(n) * 3, -1);
  using Item = std::pair<double, int>;
  std::priority_queue<Item, std::vector<Item>, std::greater<Item>> open;
  for (int v : from) {
    cost[size_t(v) * 3 + 2] = 0;
    open.push({heuristic(v), v * 3 + 2});
  }
  while (!open.empty()) {
    auto [f, state] = open.top();
    open.pop();
    int u = state / 3, entered = state % 3;
    if (f - heuristic(u) > cost[size_t(state)] + 1e-6) continue;
    if (target[size_t(u)]) {
      std::vector<int> path;
      for (int x = state; x != -1; x = parent[size_t(x)]) path.push_back(x / 3);
      std::reverse(path.begin(), path.end());
      return path;
    }
    for (int v : neighbours(u)) {
      if (!edge_allowed(net, u, v)) continue;
      bool is_target = target[size_t(v)] != 0;
      if (!is_target && !wire_ok_[size_t(net)][size_t(v)]) continue;
      if (grid_.layer(v) == M2 && m2_blocked_[size_t(net)][size_t(v)] == 2) continue;
      if (grid_.layer(u) != grid_.layer(v) && (!via_ok_[size_t(net)][size_t(u)] || !via_ok_[size_t(net)][size_t(v)])) continue;
      int d = direction(u, v);
      int used = occupancy_[size_t(v)];
      if (grid_.layer(v) == M2) used += shadowed_[size_t(v)];
      if (d == 2) used += shadow_use(grid_.layer(v) == M2 ? v : u);
      double congestion = (1.0 + history_[size_t(v)]) * (1.0 + present * used);
      double c = cost[size_t(state)] + step_cost(u, v) * congestion + (d != 2 && entered != 2 && d != entered ? bend : 0.0);
      if (grid_.layer(v) == M2 && m2_blocked_[size_t(net)][size_t(v)] == 1) c += crowding;
      int next = v * 3 + d;
      if (c + 1e-9 < cost[size_t(next)]) {
        cost[size_t(next)] = c;
        parent[size_t(next)] = state;
        open.push({c + heuristic(v), next});
      }
    }
  }
  return {};
}

bool Router::has_access(int net, const NetRoute& route) const {
  std::vector<char> in(size_t(grid_.size()), 0);
  for (int v : route.nodes) in[size_t(v)] = 1;
  for (const auto& [a, b] : route.edges)
    if (access_[size_t(a)] && access_[size_t(b)] && grid_.layer(a) == M1 && grid_.layer(b) == M1) return true;
  for (const auto& group : groups_[size_t(net)]) {
    std::vector<char> g(size_t(grid_.size()), 0);
    for (int v : group) g[size_t(v)] = 1;
    for (int v : group) {
      if (!access_[size_t(v)]) continue;
      for (int w : neighbours(v))
        if (g[size_t(w)] && access_[size_t(w)] && grid_.layer(w) == M1) return true;
    }
  }
  return false;
}

Router::NetRoute Router::route_net(int net, double present) {
  NetRoute out;
  const auto& groups = groups_[size_t(net)];
  std::vector<char> in_tree(size_t(grid_.size()), 0);
  std::vector<int> tree;
  std::vector<char> joined(groups.size(), 0);
  auto add_nodes = [&](const std::vector<int>& nodes) {
    for (int v : nodes)
      if (!in_tree[size_t(v)]) { in_tree[size_t(v)] = 1; tree.push_back(v); }
  };
  auto add_path = [&](const std::vector<int>& path) {
    for (size_t k = 0; k + 1 < path.size(); ++k) out.edges.push_back({path[k], path[k + 1]});
    for (int v : path) out.nodes.push_back(v);
    add_nodes(path);
  };
  if (groups.empty()) throw Error("net " + net_name_[size_t(net)] + " has no shape on the routing grid");
  add_nodes(groups[0]);
  joined[0] = 1;

  // Join the remaining fixed shapes, nearest first
  for (size_t left = groups.size() - 1; left > 0; --left) {
    std::vector<char> target(size_t(grid_.size()), 0);
    for (size_t g = 0; g < groups.size(); ++g)
      if (!joined[g])
        for (int v : groups[g]) target[size_t(v)] = 1;
    auto path = search(net, tree, target, present);
    if (path.empty()) throw Error("net " + net_name_[size_t(net)] + " cannot be routed");
    int end = path.back();
    add_path(path);
    for (size_t g = 0; g < groups.size(); ++g)
      if (!joined[g] && std::find(groups[g].begin(), groups[g].end(), end) != groups[g].end()) {
        joined[g] = 1;
        add_nodes(groups[g]);
      }
  }

  // Reach two neighbouring access points with a pin net
  if (problem_.pin_nets.count(net_name_[size_t(net)]) && !has_access(net, out)) {
    std::vector<char> target(size_t(grid_.size()), 0);
    std::vector<int> partner(size_t(grid_.size()), -1);
    for (int v = 0; v < grid_.size(); ++v) {
      if (grid_.layer(v) != M1 || !access_[size_t(v)]) continue;
      if (!wire_ok_[size_t(net)][size_t(v)] && !in_tree[size_t(v)]) continue;
      // Prefer a partner in the same column, so that the pin stays on its track
      auto near_nodes = neighbours(v);
      std::vector<int> around(near_nodes.begin(), near_nodes.end());
      std::stable_sort(around.begin(), around.end(), [&](int a, int b) {
        return (grid_.column(a) == grid_.column(v)) > (grid_.column(b) == grid_.column(v));
      });
      for (int w : around) {
        if (grid_.layer(w) != M1 || !access_[size_t(w)] || !edge_allowed(net, v, w)) continue;
        if (!wire_ok_[size_t(net)][size_t(w)] && !in_tree[size_t(w)]) continue;
        partner[size_t(v)] = w;
        target[size_t(v)] = 1;
        break;
      }
    }
    auto path = search(net, tree, target, present);
    if (path.empty()) throw Error("net " + net_name_[size_t(net)] + " cannot reach two pin access points");
    int end = path.back();
    add_path(path);
    add_path({end, partner[size_t(end)]});
  }
  std::sort(out.nodes.begin(), out.nodes.end());
  out.nodes.erase(std::unique(out.nodes.begin(), out.nodes.end()), out.nodes.end());

  // A via's Metal2 pad claims the tracks beside it from other nets
  for (const auto& [a, b] : out.edges)
    if (grid_.layer(a) != grid_.layer(b))
      for (int m : shadow(grid_.layer(a) == M2 ? a : b))
        if (!std::binary_search(out.nodes.begin(), out.nodes.end(), m)) out.shadows.push_back(m);
  std::sort(out.shadows.begin(), out.shadows.end());
  out.shadows.erase(std::unique(out.shadows.begin(), out.shadows.end()), out.shadows.end());
  return out;
}

// Metal2 nodes on the tracks beside a via, where the via's pad leaves too little space for another wire
std::vector<int> Router::shadow(int m2) const {
  std::vector<int> out;
  int j = grid_.track(m2), i = grid_.column(m2);
  for (int k : {j - 1, j + 1})
    if (k >= 0 && k < grid_.tracks && too_close(via_box(m2), wire_box(grid_.id(M2, k, i)), m2_space_))
      out.push_back(grid_.id(M2, k, i));
  return out;
}

int Router::shadow_use(int m2) const {
  int used = 0;
  for (int m : shadow(m2)) used += occupancy_[size_t(m)];
  return used;
}

// Marks where other nets' Metal2 would crowd a pin's access points: a cost at first, and a block for a pin
// that was left with fewer than two clear points. True when every pin keeps two.
bool Router::keep_access_clear(const std::vector<NetRoute>& routes, bool routed) {
  bool clear = true;
  for (const auto& pin : problem_.pin_nets) {
    auto it = net_id_.find(pin);
    if (it == net_id_.end()) continue;
    int owner = it->second;
    std::vector<int> points;
    for (const auto& group : groups_[size_t(owner)])
      for (int v : group)
        if (access_[size_t(v)]) points.push_back(v);
    for (int v : routes[size_t(owner)].nodes)
      if (grid_.layer(v) == M1 && access_[size_t(v)]) points.push_back(v);
    std::sort(points.begin(), points.end());
    points.erase(std::unique(points.begin(), points.end()), points.end());

    // Metal2 on the point's own track or the tracks beside it comes within M2.b of the landing pad
    std::vector<std::vector<int>> near(points.size());
    for (size_t p = 0; p < points.size(); ++p) {
      int v = points[p];
      Box pad = via_pad("Metal2", grid_.x[grid_.column(v)], grid_.y[grid_.track(v)], rules_);
      for (int dj = -1; dj <= 1; ++dj) {
        int j = grid_.track(v) + dj;
        if (j < 0 || j >= grid_.tracks) continue;
        int m2 = grid_.id(M2, j, grid_.column(v));
        if (too_close(pad, wire_box(m2), m2_space_) || too_close(pad, via_box(m2), m2_space_)) near[p].push_back(m2);
      }
    }
    if (routed) {
      int kept = 0;
      for (size_t p = 0; p < points.size(); ++p) {
        bool crowded = false;
        for (int net = 0; net < int(net_name_.size()) && !crowded; ++net) {
          if (net == owner) continue;
          for (int m2 : near[p])
            if (std::binary_search(routes[size_t(net)].nodes.begin(), routes[size_t(net)].nodes.end(), m2)) crowded = true;
        }
        kept += !crowded;
      }
      if (kept < 2 && !pin_guarded_[size_t(owner)]) {
        pin_guarded_[size_t(owner)] = 1;
        clear = false;
      }
    }
    char level = pin_guarded_[size_t(owner)] ? 2 : 1;
    for (const auto& list : near)
      for (int m2 : list)
        for (int net = 0; net < int(net_name_.size()); ++net)
          if (net != owner) m2_blocked_[size_t(net)][size_t(m2)] = std::max(m2_blocked_[size_t(net)][size_t(m2)], level);
  }
  return clear;
}

RouteResult Router::run() {
  build_grid();
  const int n = grid_.size();

  // Nets
  auto add_net = [&](const std::string& name) {
    if (!net_id_.count(name)) {
      net_id_[name] = int(net_name_.size());
      net_name_.push_back(name);
    }
  };
  for (const auto& name : problem_.nets) add_net(name);
  for (const auto& f : problem_.fixed) add_net(f.net);
  const int nets = int(net_name_.size());
  for (const auto& f : problem_.fixed)
    if (f.layer == "Metal1" || f.layer == "Metal2")
      fixed_.push_back({f.layer == "Metal1" ? M1 : M2, net_id_[f.net], f.box, spacing_to(f, rules_)});

  // Usable nodes and edges of each net
  wire_ok_.assign(size_t(nets), std::vector<char>(size_t(n), 0));
  via_ok_.assign(size_t(nets), std::vector<char>(size_t(n), 0));
  for (auto& e : edge_ok_) e.assign(size_t(nets), std::vector<char>(size_t(n), 0));
  for (int k = 0; k < nets; ++k)
    for (int v = 0; v < n; ++v) {
      int L = grid_.layer(v);
      bool m2_row = L == M1 || (grid_.track(v) % rules_.count("metal2_row_step") == 0 && grid_.track(v) > 0 &&
                                grid_.track(v) + 1 < grid_.tracks);
      if (!m2_row) continue;
      wire_ok_[size_t(k)][size_t(v)] = box_ok(k, wire_box(v), L, false);
      via_ok_[size_t(k)][size_t(v)] = box_ok(k, via_box(v), L, false);
    }
  for (int k = 0; k < nets; ++k)
    for (int v = 0; v < n; ++v) {
      int L = grid_.layer(v), j = grid_.track(v), i = grid_.column(v);
      bool m2_row = L == M1 || wire_ok_[size_t(k)][size_t(v)];
      if (i + 1 < grid_.columns && m2_row && (L == M1 || wire_ok_[size_t(k)][size_t(v + 1)]))
        edge_ok_[0][size_t(k)][size_t(v)] = box_ok(k, edge_box(v, v + 1), L, true);
      if (j + 1 < grid_.tracks && L == M1)
        edge_ok_[1][size_t(k)][size_t(v)] = box_ok(k, edge_box(v, grid_.id(L, j + 1, i)), L, true);
      if (j + m2_step_ < grid_.tracks && L == M2 && wire_ok_[size_t(k)][size_t(v)] &&
          wire_ok_[size_t(k)][size_t(grid_.id(L, j + m2_step_, i))])
        edge_ok_[1][size_t(k)][size_t(v)] = box_ok(k, edge_box(v, grid_.id(L, j + m2_step_, i)), L, true);
      if (L == M1) edge_ok_[2][size_t(k)][size_t(v)] = via_ok_[size_t(k)][size_t(v)] &&
                                                       via_ok_[size_t(k)][size_t(grid_.id(M2, j, i))];
    }

  // Fixed shapes of a net that touch form one terminal
  UnionFind uf(int(problem_.fixed.size()));
  for (size_t a = 0; a < problem_.fixed.size(); ++a)
    for (size_t b = a + 1; b < problem_.fixed.size(); ++b)
      if (problem_.fixed[a].net == problem_.fixed[b].net && problem_.fixed[a].layer == problem_.fixed[b].layer &&
          problem_.fixed[a].box.touches(problem_.fixed[b].box))
        uf.join(int(a), int(b));
  groups_.assign(size_t(nets), {});
  std::map<int, std::vector<int>> by_root;
  for (size_t a = 0; a < problem_.fixed.size(); ++a) {
    const auto& f = problem_.fixed[a];
    if (f.layer != "Metal1") continue;
    auto& nodes = by_root[uf.find(int(a))];
    for (int v = 0; v < grid_.columns * grid_.tracks; ++v)
      if (f.box.contains(grid_.x[grid_.column(v)], grid_.y[grid_.track(v)])) nodes.push_back(v);
  }
  std::map<int, int> root_net;
  for (size_t a = 0; a < problem_.fixed.size(); ++a) root_net[uf.find(int(a))] = net_id_[problem_.fixed[a].net];
  for (auto& [root, nodes] : by_root) {
    std::sort(nodes.begin(), nodes.end());
    nodes.erase(std::unique(nodes.begin(), nodes.end()), nodes.end());
    if (nodes.empty()) {
      for (const auto& name : problem_.nets)
        if (net_id_[name] == root_net[root])
          throw Error("net " + name + " has a shape that reaches no routing track");
      continue;
    }
    groups_[size_t(root_net[root])].push_back(nodes);
  }

  // Pin access points
  access_.assign(size_t(n), 0);
  auto access_y = rules_.lengths("access_y");
  for (int v = 0; v < grid_.columns * grid_.tracks; ++v)
    if (std::find(access_y.begin(), access_y.end(), grid_.y[grid_.track(v)]) != access_y.end()) access_[size_t(v)] = 1;

  // Mark where other nets' Metal2 would crowd the access points of each pin's own shapes
  m2_blocked_.assign(size_t(nets), std::vector<char>(size_t(n), 0));
  pin_guarded_.assign(size_t(nets), 0);
  std::vector<NetRoute> fixed_only(static_cast<size_t>(nets));
  keep_access_clear(fixed_only, false);

  // Negotiated congestion, again whenever a pin's wiring gains access points that other Metal2 crowds
  std::vector<NetRoute> routes;
  RouteResult result;
  std::vector<int> order;
  for (const auto& name : problem_.nets) order.push_back(net_id_[name]);
  const int limit = rules_.generator_int("router_iterations");
  const int rounds = rules_.generator_int("router_rounds");
  for (int round = 1;; ++round) {
    history_.assign(size_t(n), 0.0);
    occupancy_.assign(size_t(n), 0);
    shadowed_.assign(size_t(n), 0);
    routes.assign(size_t(nets), NetRoute{});
    double present = rules_.generator_real("router_present_factor");
    bool clean = false;
    for (int it = 1; it <= limit && !clean; ++it) {
      for (int net : order) {
        for (int v : routes[size_t(net)].nodes) --occupancy_[size_t(v)];
        for (int v : routes[size_t(net)].shadows) --shadowed_[size_t(v)];
        routes[size_t(net)] = route_net(net, present);
        for (int v : routes[size_t(net)].nodes) ++occupancy_[size_t(v)];
        for (int v : routes[size_t(net)].shadows) ++shadowed_[size_t(v)];
      }
      clean = true;
      for (int v = 0; v < n; ++v)
        if (occupancy_[size_t(v)] > 1 || (occupancy_[size_t(v)] > 0 && shadowed_[size_t(v)] > 0)) {
          clean = false;
          history_[size_t(v)] += rules_.generator_real("router_history_factor");
        }
      present *= rules_.generator_real("router_present_growth");
      result.iterations = it;
    }
    if (!clean) {
      std::ostringstream out;
      out << "nets cannot be routed without overlap:";
      for (int net : order)
        for (int v : routes[size_t(net)].nodes)
          if (occupancy_[size_t(v)] > 1 || shadowed_[size_t(v)] > 0) { out << " " << net_name_[size_t(net)]; break; }
      throw Error(out.str());
    }
    if (keep_access_clear(routes, true)) break;
    if (round == rounds) throw Error("Metal2 keeps crowding pin access points after " + std::to_string(rounds) + " rounds");
  }

  // Draw wires and vias
  for (int net : order) {
    const std::string& name = net_name_[size_t(net)];
    for (const auto& [u, v] : routes[size_t(net)].edges) {
      if (grid_.layer(u) == grid_.layer(v)) {
        result.rects.push_back({grid_.layer(u) == M1 ? "Metal1" : "Metal2", edge_box(u, v), name});
      } else {
        int lower = grid_.layer(u) == M1 ? u : v, upper = lower == u ? v : u;
        Coord x = grid_.x[grid_.column(u)], y = grid_.y[grid_.track(u)];
        result.rects.push_back({"Via1", via_cut(x, y, rules_), name});
        result.rects.push_back({"Metal1", via_box(lower), name});
        result.rects.push_back({"Metal2", via_box(upper), name});
      }
    }
  }
  return result;
}

// Area of a union of boxes
double union_area(const std::vector<Box>& boxes) {
  std::vector<Coord> xs;
  for (const auto& b : boxes) { xs.push_back(b.x0); xs.push_back(b.x1); }
  std::sort(xs.begin(), xs.end());
  xs.erase(std::unique(xs.begin(), xs.end()), xs.end());
  double area = 0;
  for (size_t k = 0; k + 1 < xs.size(); ++k) {
    std::vector<std::pair<Coord, Coord>> spans;
    for (const auto& b : boxes)
      if (b.x0 <= xs[k] && b.x1 >= xs[k + 1]) spans.push_back({b.y0, b.y1});
    std::sort(spans.begin(), spans.end());
    Coord covered = 0, top = std::numeric_limits<Coord>::min();
    for (auto [lo, hi] : spans) {
      lo = std::max(lo, top);
      if (hi > lo) { covered += hi - lo; top = hi; }
    }
    area += double(covered) * double(xs[k + 1] - xs[k]);
  }
  return area;
}

}  // namespace

Box via_cut(Coord x, Coord y, const Rules& rules) {
  Coord h = rules.rule("V1.a") / 2;
  return {x - h, y - h, x + h, y + h};
}

Box via_pad(const std::string& layer, Coord x, Coord y, const Rules& rules) {
  Coord h = rules.rule("V1.a") / 2;
  if (layer == "Metal1")
    return {x - h - rules.rule("V1.c1"), y - h - rules.rule("V1.c"), x + h + rules.rule("V1.c1"), y + h + rules.rule("V1.c")};
  return {x - h - rules.rule("M2.c"), y - h - rules.rule("M2.c1"), x + h + rules.rule("M2.c"), y + h + rules.rule("M2.c1")};
}

std::pair<Coord, Coord> phase_keepout(const Rules& rules) {
  auto tracks = rules.lengths("phase_tracks");
  Coord keep = rules.length("phase_stripe_width") / 2 + rules.rule("M2.b");
  return {*std::min_element(tracks.begin(), tracks.end()) - keep, *std::max_element(tracks.begin(), tracks.end()) + keep};
}

RouteResult route(const RouteProblem& problem, const Rules& rules) {
  Router router(problem, rules);
  return router.run();
}

void fix_area_and_notches(std::vector<Rect>& rects, Coord width, const Rules& rules) {
  for (const char* layer : {"Metal1", "Metal2"}) {
    bool m1 = std::string(layer) == "Metal1";
    double min_area = rules.area_rule(m1 ? "M1.d" : "M2.d") * double(rules.dbu_per_um()) * double(rules.dbu_per_um());
    Coord space = rules.rule(m1 ? "M1.b" : "M2.b");
    Coord grid = rules.grid();
    Coord margin = space / 2;
    auto keepout = phase_keepout(rules);

    // Pieces: same net, same layer, touching
    std::vector<size_t> index;
    for (size_t k = 0; k < rects.size(); ++k)
      if (rects[k].layer == layer) index.push_back(k);
    UnionFind uf(int(index.size()));
    for (size_t a = 0; a < index.size(); ++a)
      for (size_t b = a + 1; b < index.size(); ++b)
        if (rects[index[a]].net == rects[index[b]].net && rects[index[a]].box.touches(rects[index[b]].box))
          uf.join(int(a), int(b));
    std::map<int, std::vector<size_t>> pieces;
    for (size_t a = 0; a < index.size(); ++a) pieces[uf.find(int(a))].push_back(index[a]);

    auto clear_of_others = [&](const Box& box, const std::string& net, const std::vector<size_t>& own) {
      if (box.x0 < margin || box.x1 > width - margin) return false;
      for (size_t k = 0; k < rects.size(); ++k) {
        const auto& r = rects[k];
        if (r.layer != layer) continue;
        if (r.net == net && std::find(own.begin(), own.end(), k) != own.end()) continue;
        if (too_close(box, r.box, spacing_to(r, rules))) return false;
      }
      return true;
    };

    // Notches between pieces of one net
    for (auto& [ra, a] : pieces)
      for (auto& [rb, b] : pieces) {
        if (ra >= rb) continue;
        for (size_t p : a)
          for (size_t q : b) {
            if (rects[p].net != rects[q].net) continue;
            const Box& x = rects[p].box;
            const Box& y = rects[q].box;
            if (!too_close(x, y, space) || x.touches(y)) continue;
            Box bridge{std::max(std::min(x.x1, y.x1), std::min(x.x0, y.x0)), 0, 0, 0};
            bool vertical_gap = x.x0 < y.x1 && y.x0 < x.x1;
            bool horizontal_gap = x.y0 < y.y1 && y.y0 < x.y1;
            if (vertical_gap) {
              bridge = {std::max(x.x0, y.x0), std::min(x.y1, y.y1), std::min(x.x1, y.x1), std::max(x.y0, y.y0)};
            } else if (horizontal_gap) {
              bridge = {std::min(x.x1, y.x1), std::max(x.y0, y.y0), std::max(x.x0, y.x0), std::min(x.y1, y.y1)};
            } else {
              throw Error("net " + rects[p].net + " leaves a corner notch on " + layer);
            }
            rects.push_back({layer, bridge, rects[p].net});
          }
      }

    // Minimum area: lengthen the longest rectangle of a small piece
    for (auto& [root, members] : pieces) {
      std::vector<Box> boxes;
      for (size_t k : members) boxes.push_back(rects[k].box);
      double area = union_area(boxes);
      if (area >= min_area) continue;
      const std::string net = rects[members[0]].net;
      bool done = false;
      std::vector<size_t> order = members;
      std::sort(order.begin(), order.end(), [&](size_t a, size_t b) {
        Coord la = std::max(rects[a].box.width(), rects[a].box.height());
        Coord lb = std::max(rects[b].box.width(), rects[b].box.height());
        return la != lb ? la > lb : a < b;
      });
      for (size_t k : order) {
        const Box base = rects[k].box;
        bool tall = base.height() >= base.width();
        Coord across = tall ? base.width() : base.height();
        Coord need = Coord(std::ceil((min_area - area) / double(across)));
        need = (need + grid - 1) / grid * grid;
        std::vector<Box> tries;
        if (tall) {
          tries.push_back({base.x0, base.y0, base.x1, base.y1 + need});
          tries.push_back({base.x0, base.y0 - need, base.x1, base.y1});
        } else {
          tries.push_back({base.x0, base.y0, base.x1 + need, base.y1});
          tries.push_back({base.x0 - need, base.y0, base.x1, base.y1});
        }
        for (const auto& t : tries) {
          if (!clear_of_others(t, net, members)) continue;
          if (!m1 && t.y1 > keepout.first && t.y0 < keepout.second) continue;
          rects[k].box = t;
          done = true;
          break;
        }
        if (done) break;
      }
      if (!done) throw Error("net " + net + " has a piece of " + layer + " under the minimum area");
    }
  }
}

}  // namespace oxtrel
