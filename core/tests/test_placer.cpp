// Placer tests
#include <catch2/catch_test_macros.hpp>

#include <sstream>

#include "oxtrel/cellspec.hpp"
#include "oxtrel/placer.hpp"
#include "support.hpp"

namespace {

struct Dev {
  std::string name, drain, gate, source;
};

std::string cell_text(const std::vector<Dev>& devices, const std::vector<std::string>& internal) {
  std::ostringstream out;
  out << "[cell]\nname = \"T\"\nkind = \"static\"\ninternal = [";
  for (size_t k = 0; k < internal.size(); ++k) out << (k ? ", " : "") << "\"" << internal[k] << "\"";
  out << "]\n";
  for (const char* pin : {"Y", "VDD", "VSS"})
    out << "[[pin]]\nname = \"" << pin << "\"\ndirection = \"" << (std::string(pin) == "Y" ? "output" : "inout")
        << "\"\nuse = \"" << (std::string(pin) == "VDD" ? "power" : std::string(pin) == "VSS" ? "ground" : "signal")
        << "\"\n";
  for (const auto& d : devices)
    out << "[[device]]\nname = \"" << d.name << "\"\ntype = \"sg13_hv_nmos\"\nw = 0.5\nl = 0.45\ndrain = \"" << d.drain
        << "\"\ngate = \"" << d.gate << "\"\nsource = \"" << d.source << "\"\n";
  return out.str();
}

// A series stack of n devices from VSS to Y
std::string stack(int n) {
  std::vector<Dev> devices;
  std::vector<std::string> internal;
  for (int k = 0; k < n; ++k) {
    std::string lower = k == 0 ? "VSS" : "n" + std::to_string(k);
    std::string upper = k == n - 1 ? "Y" : "n" + std::to_string(k + 1);
    devices.push_back({"M" + std::to_string(100 + k), upper, "g" + std::to_string(k), lower});
    internal.push_back("g" + std::to_string(k));
    if (k > 0) internal.push_back(lower);
  }
  return cell_text(devices, internal);
}

std::string signature(const oxtrel::Row& row) {
  std::string s;
  for (const auto& c : row.columns)
    s += (c.kind == oxtrel::ColumnKind::Gate ? "G:" : c.kind == oxtrel::ColumnKind::Diffusion ? "D:" : "-:") + c.net + " ";
  return s;
}

}  // namespace

TEST_CASE("14 devices take the exact search, 15 the heuristic") {
  auto rules = project_rules();
  auto s14 = oxtrel::parse_cell(stack(14), "s14", rules);
  auto s15 = oxtrel::parse_cell(stack(15), "s15", rules);
  auto r14 = oxtrel::order_row(oxtrel::make_fingers(s14, rules, false), false, rules);
  auto r15 = oxtrel::order_row(oxtrel::make_fingers(s15, rules, false), false, rules);
  CHECK(r14.exact);
  CHECK_FALSE(r15.exact);
  CHECK(r14.breaks == 0);
}

TEST_CASE("the same devices in two orders give the same placement") {
  std::vector<Dev> devices = {{"MA", "n1", "g0", "VSS"}, {"MB", "Y", "g1", "n1"}, {"MC", "Y", "g2", "VSS"},
                              {"MD", "n2", "g3", "Y"}};
  std::vector<std::string> internal = {"n1", "n2", "g0", "g1", "g2", "g3"};
  std::vector<Dev> reversed(devices.rbegin(), devices.rend());
  auto rules = project_rules();
  auto a = oxtrel::place(oxtrel::parse_cell(cell_text(devices, internal), "a", rules), rules);
  auto b = oxtrel::place(oxtrel::parse_cell(cell_text(reversed, internal), "b", rules), rules);
  CHECK(signature(a.nmos) == signature(b.nmos));
  CHECK(a.columns == b.columns);
}

TEST_CASE("the heuristic keeps the fewest breaks that the exact search finds") {
  std::vector<Dev> devices = {{"Ma", "n2", "g0", "n1"}, {"Mb", "n3", "g1", "n2"}, {"Mc", "n1", "g2", "VSS"}};
  std::vector<std::string> internal = {"n1", "n2", "n3", "g0", "g1", "g2"};
  auto text = cell_text(devices, internal);
  auto exact_rules = project_rules();
  auto beam_rules = oxtrel::Rules::parse(replaced(rules_text(), "exact_search_limit = 14", "exact_search_limit = 0"), "g.toml");
  auto spec = oxtrel::parse_cell(text, "t", exact_rules);
  auto exact = oxtrel::order_row(oxtrel::make_fingers(spec, exact_rules, false), false, exact_rules);
  auto beam = oxtrel::order_row(oxtrel::make_fingers(spec, beam_rules, false), false, beam_rules);
  CHECK(exact.exact);
  CHECK_FALSE(beam.exact);
  CHECK(exact.breaks == 0);
  CHECK(beam.breaks == 0);
}

TEST_CASE("a row of separate chains needs one break fewer than it has chains") {
  std::vector<Dev> devices = {{"Ma", "n1", "g0", "VSS"}, {"Mb", "n2", "g1", "n3"}, {"Mc", "n4", "g2", "n5"}};
  std::vector<std::string> internal = {"n1", "n2", "n3", "n4", "n5", "g0", "g1", "g2"};
  auto rules = project_rules();
  auto row = oxtrel::order_row(oxtrel::make_fingers(oxtrel::parse_cell(cell_text(devices, internal), "t", rules), rules, false),
                               false, rules);
  CHECK(row.breaks == 2);
}

TEST_CASE("a device wider than its band is folded into fingers") {
  std::vector<Dev> devices = {{"MW", "Y", "g0", "VSS"}};
  auto text = replaced(cell_text(devices, {"g0"}), "w = 0.5", "w = 4.0");
  auto rules = project_rules();
  auto spec = oxtrel::parse_cell(text, "wide", rules);
  auto fingers = oxtrel::make_fingers(spec, rules, false);
  REQUIRE(fingers.size() == 2);
  CHECK(fingers[0].w + fingers[1].w == 4000);
  auto row = oxtrel::order_row(fingers, false, rules);
  CHECK(row.breaks == 0);
}

TEST_CASE("nMOS and pMOS gates of one net share a poly column") {
  auto rules = project_rules();
  auto spec = oxtrel::load_cell(root_path("cells/INV_X1/INV_X1.cell"), rules);
  auto pl = oxtrel::place(spec, rules);
  REQUIRE(pl.columns == 3);
  CHECK(pl.nmos.columns[1].kind == oxtrel::ColumnKind::Gate);
  CHECK(pl.pmos.columns[1].kind == oxtrel::ColumnKind::Gate);
  CHECK(pl.nmos.columns[1].net == "A");
  CHECK(pl.pmos.columns[1].net == "A");
}

TEST_CASE("gates of different nets never share a column or crowd the contact row") {
  std::vector<Dev> devices = {{"MA", "Y", "g0", "VSS"}, {"MB", "Y", "g1", "VSS"}};
  auto rules = project_rules();
  auto text = cell_text(devices, {"g0", "g1"});
  text += "[[device]]\nname = \"MP\"\ntype = \"sg13_hv_pmos\"\nw = 0.5\nl = 0.4\ndrain = \"Y\"\ngate = \"g1\"\nsource = \"VDD\"\n";
  auto pl = oxtrel::place_one_row(oxtrel::parse_cell(text, "t", rules), rules).front();
  for (int c = 0; c < pl.columns; ++c) {
    const auto& n = pl.nmos.columns[size_t(c)];
    for (int d = std::max(0, c - 1); d <= std::min(pl.columns - 1, c + 1); ++d) {
      const auto& p = pl.pmos.columns[size_t(d)];
      if (n.kind == oxtrel::ColumnKind::Gate && p.kind == oxtrel::ColumnKind::Gate)
        CHECK((c == d && n.net == p.net));
    }
  }
}

TEST_CASE("the pMOS row is turned round when that lines up more gates") {
  auto rules = project_rules();
  std::vector<Dev> devices = {{"MA", "n1", "g0", "VSS"}, {"MB", "Y", "g1", "n1"}};
  auto text = cell_text(devices, {"n1", "n2", "g0", "g1"});
  text += "[[device]]\nname = \"PA\"\ntype = \"sg13_hv_pmos\"\nw = 0.5\nl = 0.4\ndrain = \"n2\"\ngate = \"g1\"\nsource = \"VDD\"\n";
  text += "[[device]]\nname = \"PB\"\ntype = \"sg13_hv_pmos\"\nw = 0.5\nl = 0.4\ndrain = \"Y\"\ngate = \"g0\"\nsource = \"n2\"\n";
  auto pl = oxtrel::place(oxtrel::parse_cell(text, "t", rules), rules);
  int aligned = 0;
  for (int c = 0; c < pl.columns; ++c) {
    const auto& n = pl.nmos.columns[size_t(c)];
    const auto& p = pl.pmos.columns[size_t(c)];
    if (n.kind == oxtrel::ColumnKind::Gate && p.kind == oxtrel::ColumnKind::Gate && n.net == p.net) ++aligned;
  }
  CHECK(aligned == 2);
  CHECK(pl.columns == 5);
}
