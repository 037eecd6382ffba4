// Grid maze router with negotiated congestion
#include "oxtrel/router.hpp"

#include <algorithm>
#include <cmath>
#include <limits>
#include <map>
#include <numeric>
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

// Open list of a search: a binary min-heap on (estimate, state). The order on these pairs is total and equal
// pairs are alike, so any min-heap gives them out in the same order as a std::priority_queue.
class OpenList {
 public:
  using Item = std::pair<double, int>;
  bool empty() const { return items_.empty(); }
  void clear() { items_.clear(); }
  void push(const Item& item) {
    size_t hole = items_.size();
    items_.push_back(item);
    while (hole > 0) {
      size_t up = (hole - 1) / 2;
      if (!(item < items_[up])) break;
      items_[hole] = items_[up];
      hole = up;
    }
    items_[hole] = item;
  }
  // Takes out the least item: the hole left at the top sinks along the lesser children to a leaf, then the
  // last item rises from there
  Item pop() {
    Item top = items_.front();
    Item last = items_.back();
    items_.pop_back();
    const size_t n = items_.size();
    if (n == 0) return top;
    size_t hole = 0, child = 2;
    for (; child < n; child = 2 * hole + 2) {
      if (items_[child - 1] < items_[child]) --child;
      items_[hole] = items_[child];
      hole = child;
    }
    if (child == n) {
      items_[hole] = items_[child - 1];
      hole = child - 1;
    }
    while (hole > 0) {
      size_t up = (hole - 1) / 2;
      if (!(last < items_[up])) break;
      items_[hole] = items_[up];
      hole = up;
    }
    items_[hole] = last;
    return top;
  }

 private:
  std::vector<Item> items_;
};

// Which nets may use a box: every net, none, or only the net of the shapes it comes close to
constexpr int every_net = -1, no_net = -2;
bool allows(int verdict, int net) { return verdict == every_net || verdict == net; }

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
  double via_step_ = 0, m2_factor_ = 1, bend_ = 0, crowding_ = 0;
  struct Fixed {
    int layer, net;
    Box box;
    Coord space;
  };
  std::vector<Fixed> fixed_;
  Box pad1_, pad2_;  // Via1 pads about the origin
  std::pair<Coord, Coord> keepout_;

  // Fixed shapes by layer and column bucket: a shape sits in every bucket that its box, grown by its space, reaches
  struct Bucketed {
    int shape, first;  // index into fixed_, first bucket of the shape
  };
  std::vector<std::vector<Bucketed>> buckets_[2];

  // Node layers and places, read once so that the searches need no division
  std::vector<int> node_layer_;
  std::vector<Coord> node_x_, node_y_;
  // Up to five neighbours of a node: along the row, along the column and through a via
  struct Link {
    int node, direction;  // direction 0 along a row, 1 along a column, 2 by a via
    double length;        // step cost before congestion
  };
  struct Around {
    Link link[5];
    int count = 0;
  };
  std::vector<Around> around_;  // per node, in the order: along the row left and right, along the column, via
  std::vector<std::vector<unsigned char>> link_ok_;  // per net and node: bit k set when link k is an allowed edge

  // Per pin net: the Metal1 access points in node order, with the access points beside each that its edges reach,
  // in the order they are tried (same column first)
  struct PinCandidate {
    int node;
    std::vector<int> partners;
  };
  std::vector<std::vector<PinCandidate>> pin_candidates_;
  std::vector<char> pin_net_;       // per net: the net is a pin
  std::vector<char> group_access_;  // per net: a fixed group already holds two neighbouring access points

  // Search buffers, kept between searches and cleared by what each search touched
  std::vector<double> cost_, estimate_;
  std::vector<int> parent_, touched_states_, estimated_nodes_;
  std::vector<Coord> target_x_, target_y_;
  std::vector<char> target_;
  OpenList open_;
  // Route buffers
  std::vector<char> in_tree_;
  std::vector<int> tree_, targets_, partner_;

  void build_grid();
  void build_links();
  void build_buckets();
  int bucket(Coord x) const;
  Box wire_box(int v) const;
  Box via_box(int v) const;
  Box edge_box(int u, int v) const;
  int verdict(const Box& box, int layer, bool connects) const;
  void build_tables();
  // Manhattan distance to the nearest target, once per node and search
  double heuristic(int v) {
    double best = estimate_[size_t(v)];
    return best >= 0 ? best : nearest_target(v);
  }
  double nearest_target(int v);
  std::vector<int> search(int net, const std::vector<int>& from, const std::vector<int>& targets, double present);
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
  bend_ = rules_.generator_real("bend_cost") * double(rules_.length("metal1_pitch"));
  crowding_ = rules_.generator_real("access_cost") * double(rules_.length("metal1_pitch"));
  pad1_ = via_pad("Metal1", 0, 0, rules_);
  pad2_ = via_pad("Metal2", 0, 0, rules_);
  keepout_ = phase_keepout(rules_);
}

// Places and neighbours of every node, in the order the searches take them
void Router::build_links() {
  const int n = grid_.size();
  node_layer_.resize(size_t(n));
  node_x_.resize(size_t(n));
  node_y_.resize(size_t(n));
  around_.assign(size_t(n), Around{});
  for (int u = 0; u < n; ++u) {
    int L = grid_.layer(u), j = grid_.track(u), i = grid_.column(u);
    node_layer_[size_t(u)] = L;
    node_x_[size_t(u)] = grid_.x[size_t(i)];
    node_y_[size_t(u)] = grid_.y[size_t(j)];

    // Step costs before congestion: a pitch along the row, the track distance along the column, both dearer on
    // Metal2, and the via cost
    Around& out = around_[size_t(u)];
    const double factor = L == M2 ? m2_factor_ : 1.0;
    auto add = [&](int v, int direction, double length) { out.link[out.count++] = {v, direction, length}; };
    int step = L == M1 ? 1 : m2_step_;
    if (i > 0) add(grid_.id(L, j, i - 1), 0, double(pitch_) * factor);
    if (i + 1 < grid_.columns) add(grid_.id(L, j, i + 1), 0, double(pitch_) * factor);
    if (j >= step) add(grid_.id(L, j - step, i), 1, double(std::llabs(grid_.y[size_t(j)] - grid_.y[size_t(j - step)])) * factor);
    if (j + step < grid_.tracks)
      add(grid_.id(L, j + step, i), 1, double(std::llabs(grid_.y[size_t(j)] - grid_.y[size_t(j + step)])) * factor);
    add(grid_.id(1 - L, j, i), 2, via_step_);
  }
}

int Router::bucket(Coord x) const {
  Coord last = std::max(grid_.columns - 1, 0);
  if (x <= 0) return 0;
  return int(std::min<Coord>(x / pitch_, last));
}

void Router::build_buckets() {
  for (auto& layer : buckets_) layer.assign(size_t(std::max(grid_.columns, 1)), {});
  for (size_t k = 0; k < fixed_.size(); ++k) {
    const Fixed& f = fixed_[k];
    int first = bucket(f.box.x0 - f.space), last = bucket(f.box.x1 + f.space);
    for (int b = first; b <= last; ++b) buckets_[f.layer][size_t(b)].push_back({int(k), first});
  }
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
// either joins or keeps its space to the net's own shapes (no notch). Answers for all nets at once.
int Router::verdict(const Box& box, int layer, bool connects) const {
  Coord margin = (layer == M1 ? m1_space_ : m2_space_) / 2;
  if (box.x0 < margin || box.x1 > problem_.width - margin) return no_net;
  if (layer == M2 && box.y1 > keepout_.first && box.y0 < keepout_.second) return no_net;
  if (layer == M1)
    for (const auto& pad : problem_.landings)
      if (too_close(box, pad, m1_space_)) return no_net;
  int allowed = every_net;
  const auto& buckets = buckets_[layer];
  int first = bucket(box.x0), last = bucket(box.x1);
  for (int b = first; b <= last; ++b)
    for (const Bucketed& entry : buckets[size_t(b)]) {
      // Each shape once: in the first bucket that both reach
      if (b != std::max(first, entry.first)) continue;
      const Fixed& f = fixed_[size_t(entry.shape)];
      if (!too_close(box, f.box, f.space)) continue;

      // The shape's own net may still come close: overlapping, touching where the box connects, or across a
      // straight gap that can be bridged afterwards (a corner gap cannot)
      bool facing = (box.x0 < f.box.x1 && f.box.x0 < box.x1) || (box.y0 < f.box.y1 && f.box.y0 < box.y1);
      bool own = box.overlaps(f.box) || (connects && box.touches(f.box)) || facing;
      if (!own) return no_net;
      if (allowed == every_net) allowed = f.net;
      else if (allowed != f.net) return no_net;
    }
  return allowed;
}

// Tables that only depend on the fixed shapes: the allowed links, the pin access candidates, and whether a
// net's fixed shapes already hold two neighbouring access points; then the search and route buffers
void Router::build_tables() {
  const int n = grid_.size();
  const int nets = int(net_name_.size());
  link_ok_.assign(size_t(nets), std::vector<unsigned char>(size_t(n), 0));
  for (int net = 0; net < nets; ++net) {
    const char* via_ok = via_ok_[size_t(net)].data();
    // Edges are kept by their lower node, in the table of their direction
    const char* edge_ok[3] = {edge_ok_[0][size_t(net)].data(), edge_ok_[1][size_t(net)].data(),
                              edge_ok_[2][size_t(net)].data()};
    unsigned char* masks = link_ok_[size_t(net)].data();
    for (int u = 0; u < n; ++u) {
      const Around& around = around_[size_t(u)];
      unsigned mask = 0;
      for (int k = 0; k < around.count; ++k) {
        const Link& link = around.link[k];
        int v = link.node;
        if (!edge_ok[link.direction][std::min(u, v)]) continue;
        if (link.direction == 2 && (!via_ok[u] || !via_ok[v])) continue;
        mask |= 1u << k;
      }
      masks[u] = static_cast<unsigned char>(mask);
    }
  }

  pin_net_.assign(size_t(nets), 0);
  for (const auto& name : problem_.pin_nets) {
    auto it = net_id_.find(name);
    if (it != net_id_.end()) pin_net_[size_t(it->second)] = 1;
  }
  pin_candidates_.assign(size_t(nets), {});
  for (int net = 0; net < nets; ++net) {
    if (!pin_net_[size_t(net)]) continue;
    for (int v = 0; v < n; ++v) {
      if (node_layer_[size_t(v)] != M1 || !access_[size_t(v)]) continue;
      // Prefer a partner in the same column, so that the pin stays on its track: the links along the column
      // (and the via, which is no partner) first, then those along the row, each in link order
      const Around& around = around_[size_t(v)];
      const unsigned mask = link_ok_[size_t(net)][size_t(v)];
      PinCandidate candidate{v, {}};
      for (bool same_column : {true, false})
        for (int k = 0; k < around.count; ++k) {
          const Link& link = around.link[k];
          int w = link.node;
          if ((link.direction != 0) != same_column) continue;
          if (node_layer_[size_t(w)] == M1 && access_[size_t(w)] && (mask >> k & 1u)) candidate.partners.push_back(w);
        }
      if (!candidate.partners.empty()) pin_candidates_[size_t(net)].push_back(std::move(candidate));
    }
  }

  group_access_.assign(size_t(nets), 0);
  std::vector<char> in_group(size_t(n), 0);
  for (int net = 0; net < nets; ++net)
    for (const auto& group : groups_[size_t(net)]) {
      for (int v : group) in_group[size_t(v)] = 1;
      for (int v : group) {
        if (!access_[size_t(v)]) continue;
        const Around& around = around_[size_t(v)];
        for (int k = 0; k < around.count; ++k) {
          int w = around.link[k].node;
          if (in_group[size_t(w)] && access_[size_t(w)] && node_layer_[size_t(w)] == M1) group_access_[size_t(net)] = 1;
        }
      }
      for (int v : group) in_group[size_t(v)] = 0;
    }

  // Search and route buffers
  cost_.assign(size_t(n) * 4, std::numeric_limits<double>::infinity());
  parent_.assign(size_t(n) * 4, -1);
  estimate_.assign(size_t(n), -1.0);
  target_.assign(size_t(n), 0);
  in_tree_.assign(size_t(n), 0);
  partner_.assign(size_t(n), -1);
}

double Router::nearest_target(int v) {
  double& best = estimate_[size_t(v)];
  estimated_nodes_.push_back(v);
  Coord x = node_x_[size_t(v)], y = node_y_[size_t(v)];
  Coord nearest = std::numeric_limits<Coord>::max();
  for (size_t t = 0; t < target_x_.size(); ++t)
    nearest = std::min<Coord>(nearest, std::llabs(x - target_x_[t]) + std::llabs(y - target_y_[t]));
  best = double(nearest);
  return best;
}

std::vector<int> Router::search(int net, const std::vector<int>& from, const std::vector<int>& targets,
                                double present) {
  if (targets.empty()) return {};
  target_x_.clear();
  target_y_.clear();
  for (int t : targets) {
    target_[size_t(t)] = 1;
    target_x_.push_back(node_x_[size_t(t)]);
    target_y_.push_back(node_y_[size_t(t)]);
  }
  // Put back what this search changed, so that the next one starts clean
  auto clear = [&]() {
    for (int t : targets) target_[size_t(t)] = 0;
    for (int state : touched_states_) cost_[size_t(state)] = std::numeric_limits<double>::infinity();
    for (int v : estimated_nodes_) estimate_[size_t(v)] = -1.0;
    touched_states_.clear();
    estimated_nodes_.clear();
    open_.clear();
  };
  const auto& wire_ok = wire_ok_[size_t(net)];
  const auto& blocked = m2_blocked_[size_t(net)];
  const auto& link_ok = link_ok_[size_t(net)];

  // States are a node and the direction it was entered in (0 along a row, 1 along a column, 2 by a via), so
  // that a turn costs extra and wires stay straight instead of stepping diagonally. A state is numbered
  // node * 4 + direction, which orders states as node * 3 + direction would, for the ties of the open list.
  const double turn[3][3] = {{0.0, bend_, 0.0}, {bend_, 0.0, 0.0}, {0.0, 0.0, 0.0}};  // [entered][direction]
  for (int v : from) {
    int state = v * 4 + 2;
    if (cost_[size_t(state)] == std::numeric_limits<double>::infinity()) touched_states_.push_back(state);
    cost_[size_t(state)] = 0;
    parent_[size_t(state)] = -1;
    open_.push({heuristic(v), state});
  }
  while (!open_.empty()) {
    auto [f, state] = open_.pop();
    int u = state >> 2, entered = state & 3;
    if (f - heuristic(u) > cost_[size_t(state)] + 1e-6) continue;
    if (target_[size_t(u)]) {
      std::vector<int> path;
      for (int x = state; x != -1; x = parent_[size_t(x)]) path.push_back(x >> 2);
      std::reverse(path.begin(), path.end());
      clear();
      return path;
    }
    const Around& around = around_[size_t(u)];
    const unsigned mask = link_ok[size_t(u)];
    const double here = cost_[size_t(state)];
    for (unsigned bits = mask; bits != 0; bits &= bits - 1) {  // allowed links, lowest first
      const Link& link = around.link[__builtin_ctz(bits)];
      int v = link.node;
      if (!wire_ok[size_t(v)] && !target_[size_t(v)]) continue;
      // Only Metal2 nodes are ever marked
      const char mark = blocked[size_t(v)];
      if (mark == 2) continue;
      int d = link.direction;
      int used = occupancy_[size_t(v)];
      if (node_layer_[size_t(v)] == M2) used += shadowed_[size_t(v)];
      if (d == 2) used += shadow_use(node_layer_[size_t(v)] == M2 ? v : u);
      double congestion = (1.0 + history_[size_t(v)]) * (1.0 + present * used);
      double c = here + link.length * congestion + turn[entered][d];
      if (mark == 1) c += crowding_;
      int next = v * 4 + d;
      if (c + 1e-9 < cost_[size_t(next)]) {
        if (cost_[size_t(next)] == std::numeric_limits<double>::infinity()) touched_states_.push_back(next);
        cost_[size_t(next)] = c;
        parent_[size_t(next)] = state;
        open_.push({c + heuristic(v), next});
      }
    }
  }
  clear();
  return {};
}

bool Router::has_access(int net, const NetRoute& route) const {
  for (const auto& [a, b] : route.edges)
    if (access_[size_t(a)] && access_[size_t(b)] && node_layer_[size_t(a)] == M1 && node_layer_[size_t(b)] == M1)
      return true;
  return group_access_[size_t(net)] != 0;
}

Router::NetRoute Router::route_net(int net, double present) {
  NetRoute out;
  const auto& groups = groups_[size_t(net)];
  if (groups.empty()) throw Error("net " + net_name_[size_t(net)] + " has no shape on the routing grid");
  std::vector<int>& tree = tree_;
  tree.clear();
  std::vector<char> joined(groups.size(), 0);
  auto add_nodes = [&](const std::vector<int>& nodes) {
    for (int v : nodes)
      if (!in_tree_[size_t(v)]) { in_tree_[size_t(v)] = 1; tree.push_back(v); }
  };
  auto add_path = [&](const std::vector<int>& path) {
    for (size_t k = 0; k + 1 < path.size(); ++k) out.edges.push_back({path[k], path[k + 1]});
    for (int v : path) out.nodes.push_back(v);
    add_nodes(path);
  };
  add_nodes(groups[0]);
  joined[0] = 1;

  // Join the remaining fixed shapes, nearest first
  for (size_t left = groups.size() - 1; left > 0; --left) {
    targets_.clear();
    for (size_t g = 0; g < groups.size(); ++g)
      if (!joined[g]) targets_.insert(targets_.end(), groups[g].begin(), groups[g].end());
    auto path = search(net, tree, targets_, present);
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
  if (pin_net_[size_t(net)] && !has_access(net, out)) {
    const auto& wire_ok = wire_ok_[size_t(net)];
    targets_.clear();
    for (const auto& candidate : pin_candidates_[size_t(net)]) {
      int v = candidate.node;
      if (!wire_ok[size_t(v)] && !in_tree_[size_t(v)]) continue;
      for (int w : candidate.partners) {
        if (!wire_ok[size_t(w)] && !in_tree_[size_t(w)]) continue;
        partner_[size_t(v)] = w;
        targets_.push_back(v);
        break;
      }
    }
    auto path = search(net, tree, targets_, present);
    if (path.empty()) throw Error("net " + net_name_[size_t(net)] + " cannot reach two pin access points");
    int end = path.back();
    add_path(path);
    add_path({end, partner_[size_t(end)]});
  }
  for (int v : tree) in_tree_[size_t(v)] = 0;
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
      Box pad = via_box(grid_.id(M2, grid_.track(v), grid_.column(v)));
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
  build_links();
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
  build_buckets();

  // Which nets may use each wire, via and edge box; Metal2 only on its rows
  const int row_step = rules_.count("metal2_row_step");
  auto on_metal2_row = [&](int v) {
    int j = grid_.track(v);
    return grid_.layer(v) == M1 || (j % row_step == 0 && j > 0 && j + 1 < grid_.tracks);
  };
  std::vector<int> wire_verdict(size_t(n), no_net), via_verdict(size_t(n), no_net);
  std::vector<int> right_verdict(size_t(n), no_net), up_verdict(size_t(n), no_net);
  for (int v = 0; v < n; ++v) {
    int L = grid_.layer(v), j = grid_.track(v), i = grid_.column(v);
    if (on_metal2_row(v)) {
      wire_verdict[size_t(v)] = verdict(wire_box(v), L, false);
      via_verdict[size_t(v)] = verdict(via_box(v), L, false);
    }
    if (i + 1 < grid_.columns && on_metal2_row(v) && on_metal2_row(v + 1))
      right_verdict[size_t(v)] = verdict(edge_box(v, v + 1), L, true);
    if (L == M1 && j + 1 < grid_.tracks)
      up_verdict[size_t(v)] = verdict(edge_box(v, grid_.id(L, j + 1, i)), L, true);
    if (L == M2 && j + m2_step_ < grid_.tracks && on_metal2_row(v) && on_metal2_row(grid_.id(L, j + m2_step_, i)))
      up_verdict[size_t(v)] = verdict(edge_box(v, grid_.id(L, j + m2_step_, i)), L, true);
  }

  // Usable nodes and edges of each net
  wire_ok_.assign(size_t(nets), std::vector<char>(size_t(n), 0));
  via_ok_.assign(size_t(nets), std::vector<char>(size_t(n), 0));
  for (auto& e : edge_ok_) e.assign(size_t(nets), std::vector<char>(size_t(n), 0));
  for (int k = 0; k < nets; ++k)
    for (int v = 0; v < n; ++v) {
      if (!on_metal2_row(v)) continue;
      wire_ok_[size_t(k)][size_t(v)] = allows(wire_verdict[size_t(v)], k);
      via_ok_[size_t(k)][size_t(v)] = allows(via_verdict[size_t(v)], k);
    }
  for (int k = 0; k < nets; ++k)
    for (int v = 0; v < n; ++v) {
      int L = grid_.layer(v), j = grid_.track(v), i = grid_.column(v);
      bool m2_row = L == M1 || wire_ok_[size_t(k)][size_t(v)];
      if (i + 1 < grid_.columns && m2_row && (L == M1 || wire_ok_[size_t(k)][size_t(v + 1)]))
        edge_ok_[0][size_t(k)][size_t(v)] = allows(right_verdict[size_t(v)], k);
      if (j + 1 < grid_.tracks && L == M1)
        edge_ok_[1][size_t(k)][size_t(v)] = allows(up_verdict[size_t(v)], k);
      if (j + m2_step_ < grid_.tracks && L == M2 && wire_ok_[size_t(k)][size_t(v)] &&
          wire_ok_[size_t(k)][size_t(grid_.id(L, j + m2_step_, i))])
        edge_ok_[1][size_t(k)][size_t(v)] = allows(up_verdict[size_t(v)], k);
      if (L == M1) edge_ok_[2][size_t(k)][size_t(v)] = via_ok_[size_t(k)][size_t(v)] &&
                                                       via_ok_[size_t(k)][size_t(grid_.id(M2, j, i))];
    }

  // Fixed shapes of a net that touch form one terminal
  std::map<std::string, int> layer_id;
  std::vector<int> shape_net, shape_layer;
  for (const auto& f : problem_.fixed) {
    shape_net.push_back(net_id_[f.net]);
    shape_layer.push_back(layer_id.emplace(f.layer, int(layer_id.size())).first->second);
  }
  UnionFind uf(int(problem_.fixed.size()));
  for (size_t a = 0; a < problem_.fixed.size(); ++a)
    for (size_t b = a + 1; b < problem_.fixed.size(); ++b)
      if (shape_net[a] == shape_net[b] && shape_layer[a] == shape_layer[b] &&
          problem_.fixed[a].box.touches(problem_.fixed[b].box))
        uf.join(int(a), int(b));
  groups_.assign(size_t(nets), {});
  std::map<int, std::vector<int>> by_root;
  for (size_t a = 0; a < problem_.fixed.size(); ++a) {
    const auto& f = problem_.fixed[a];
    if (f.layer != "Metal1") continue;
    auto& nodes = by_root[uf.find(int(a))];
    for (int j = 0; j < grid_.tracks; ++j) {
      if (grid_.y[size_t(j)] < f.box.y0 || grid_.y[size_t(j)] > f.box.y1) continue;
      for (int i = 0; i < grid_.columns; ++i)
        if (f.box.contains(grid_.x[size_t(i)], grid_.y[size_t(j)])) nodes.push_back(grid_.id(M1, j, i));
    }
  }
  std::map<int, int> root_net;
  for (size_t a = 0; a < problem_.fixed.size(); ++a) root_net[uf.find(int(a))] = shape_net[a];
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
  build_tables();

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
  const double history_step = rules_.generator_real("router_history_factor");
  const double growth = rules_.generator_real("router_present_growth");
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
          history_[size_t(v)] += history_step;
        }
      present *= growth;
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
    // Spacing to a shape of this layer, as spacing_to gives it, with the rules read once
    const Coord wide_width = m1 ? rules.rule("M1.e.w") : 0, wide_space = m1 ? rules.rule("M1.e") : 0;
    auto spacing = [&](const Box& box) {
      if (!m1) return space;
      return std::min(box.width(), box.height()) > wide_width ? wide_space : space;
    };

    // Pieces: same net, same layer, touching; nets compared by number
    std::vector<size_t> index;
    std::vector<int> net_of;  // per entry of index
    std::map<std::string, int> net_number;
    for (size_t k = 0; k < rects.size(); ++k)
      if (rects[k].layer == layer) {
        index.push_back(k);
        net_of.push_back(net_number.emplace(rects[k].net, int(net_number.size())).first->second);
      }
    UnionFind uf(int(index.size()));
    for (size_t a = 0; a < index.size(); ++a)
      for (size_t b = a + 1; b < index.size(); ++b)
        if (net_of[a] == net_of[b] && rects[index[a]].box.touches(rects[index[b]].box))
          uf.join(int(a), int(b));
    std::map<int, std::vector<size_t>> by_root;
    for (size_t a = 0; a < index.size(); ++a) by_root[uf.find(int(a))].push_back(index[a]);
    struct Piece {
      std::vector<size_t> members;
      int net;
    };
    std::vector<Piece> pieces;  // in the order of their roots
    for (auto& [root, members] : by_root) pieces.push_back({std::move(members), net_of[size_t(root)]});

    auto clear_of_others = [&](const Box& box, const std::string& net, const std::vector<size_t>& own) {
      if (box.x0 < margin || box.x1 > width - margin) return false;
      for (size_t k = 0; k < rects.size(); ++k) {
        const auto& r = rects[k];
        if (r.layer != layer) continue;
        if (r.net == net && std::find(own.begin(), own.end(), k) != own.end()) continue;
        if (too_close(box, r.box, spacing(r.box))) return false;
      }
      return true;
    };

    // Notches between pieces of one net (a piece holds one net only)
    for (size_t first = 0; first < pieces.size(); ++first)
      for (size_t second = first + 1; second < pieces.size(); ++second) {
        if (pieces[first].net != pieces[second].net) continue;
        for (size_t p : pieces[first].members)
          for (size_t q : pieces[second].members) {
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
    for (const auto& piece : pieces) {
      const auto& members = piece.members;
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
