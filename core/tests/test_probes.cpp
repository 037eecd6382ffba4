// Core tests on the probe cells of tests/cases/probes
#include <catch2/catch_test_macros.hpp>
#include <catch2/matchers/catch_matchers_string.hpp>

#include <algorithm>
#include <iostream>
#include <set>

#include "oxtrel/cellspec.hpp"
#include "oxtrel/generator.hpp"
#include "oxtrel/placer.hpp"
#include "support.hpp"

using Catch::Matchers::ContainsSubstring;

namespace {

const char* const kProbes[] = {"PROBE_AOI21",        "PROBE_CPAL_AND2",   "PROBE_CPAL_AO21", "PROBE_CPAL_BUF_F16",
                               "PROBE_CPAL_BUF_W1",  "PROBE_CPAL_BUF_W4", "PROBE_CPAL_XOR2"};

std::string probe_path(const std::string& name) { return root_path("tests/cases/probes/" + name + ".cell"); }

oxtrel::Shapes probe(const std::string& name, const oxtrel::Rules& rules) {
  return oxtrel::generate(oxtrel::load_cell(probe_path(name), rules), rules);
}

std::string columns_of(const oxtrel::Placement& pl) {
  std::string s;
  for (const oxtrel::Row* row : {&pl.nmos, &pl.pmos}) {
    for (const auto& c : row->columns)
      s += (c.kind == oxtrel::ColumnKind::Gate ? "G:" : c.kind == oxtrel::ColumnKind::Diffusion ? "D:" : "-:") + c.net + " ";
    s += "| ";
  }
  return s;
}

// Gates of the two rows that share a column carry one net, and no two gates of different nets sit side by side
bool gates_apart(const oxtrel::Placement& pl) {
  for (int c = 0; c < pl.columns; ++c)
    for (int d = std::max(0, c - 1); d <= std::min(pl.columns - 1, c + 1); ++d) {
      const auto& n = pl.nmos.columns[size_t(c)];
      const auto& p = pl.pmos.columns[size_t(d)];
      if (n.kind == oxtrel::ColumnKind::Gate && p.kind == oxtrel::ColumnKind::Gate && !(c == d && n.net == p.net))
        return false;
    }
  return true;
}

}  // namespace

TEST_CASE("renaming the devices or internal nets and listing them in another order changes nothing") {
  auto rules = project_rules();
  auto a = probe("PROBE_AOI21", rules);
  auto b = probe("PROBE_AOI21_RENAMED", rules);
  std::cout << "PROBE_AOI21: " << a.width / rules.length("site_width") << " sites, renamed: "
            << b.width / rules.length("site_width") << " sites\n";
  CHECK(a.width == b.width);
  CHECK(a.rects == b.rects);
  REQUIRE(a.labels.size() == b.labels.size());
  for (size_t k = 0; k < a.labels.size(); ++k) {
    CHECK(a.labels[k].text == b.labels[k].text);
    CHECK(a.labels[k].x == b.labels[k].x);
    CHECK(a.labels[k].y == b.labels[k].y);
  }

  // Internal nets under other names give the same shapes
  for (const char* name : {"PROBE_CPAL_XOR2", "PROBE_CPAL_AO21"}) {
    auto original = probe(name, rules), renamed = probe(std::string(name) + "_RENAMED", rules);
    REQUIRE(original.rects.size() == renamed.rects.size());
    for (size_t k = 0; k < original.rects.size(); ++k) {
      CHECK(original.rects[k].layer == renamed.rects[k].layer);
      CHECK(original.rects[k].box == renamed.rects[k].box);
    }
  }

  // Listed backwards, the AOI21 that came out 13 columns wide is placed in 7
  auto spec = oxtrel::load_cell(probe_path("PROBE_AOI21_RENAMED"), rules);
  auto pl = oxtrel::place(spec, rules);
  CHECK(pl.columns == 7);
  CHECK(pl.aligned == 3);
  CHECK(columns_of(pl) == columns_of(oxtrel::place(oxtrel::load_cell(probe_path("PROBE_AOI21"), rules), rules)));
}

TEST_CASE("14 fingers a row are ordered exactly, 15 by the heuristic, each into a valid placement") {
  auto rules = project_rules();
  for (int n : {14, 15}) {
    std::string text = "[cell]\nname = \"S\"\nkind = \"static\"\ninternal = [";
    for (int k = 1; k < n; ++k) text += std::string(k > 1 ? ", " : "") + "\"n" + std::to_string(k) + "\"";
    text += "]\n[[pin]]\nname = \"A\"\ndirection = \"input\"\nuse = \"signal\"\n"
            "[[pin]]\nname = \"Y\"\ndirection = \"output\"\nuse = \"signal\"\n"
            "[[pin]]\nname = \"VDD\"\ndirection = \"inout\"\nuse = \"power\"\n"
            "[[pin]]\nname = \"VSS\"\ndirection = \"inout\"\nuse = \"ground\"\n";
    for (int k = 0; k < n; ++k) {
      std::string lower = k == 0 ? "VSS" : "n" + std::to_string(k);
      std::string upper = k == n - 1 ? "Y" : "n" + std::to_string(k + 1);
      text += "[[device]]\nname = \"M" + std::to_string(k) + "\"\ntype = \"sg13_hv_nmos\"\nw = 0.5\nl = 0.45\ndrain = \"" +
              upper + "\"\ngate = \"A\"\nsource = \"" + lower + "\"\n";
    }
    text += "[[device]]\nname = \"P\"\ntype = \"sg13_hv_pmos\"\nw = 0.5\nl = 0.4\ndrain = \"Y\"\ngate = \"A\"\nsource = \"VDD\"\n";
    auto pl = oxtrel::place(oxtrel::parse_cell(text, "s.cell", rules), rules);
    CHECK(pl.nmos.exact == (n <= 14));
    CHECK(pl.nmos.fingers.size() == size_t(n));
    CHECK(pl.nmos.breaks == 0);
    CHECK(pl.columns == 2 * n + 1);
    CHECK(pl.aligned == 1);
    CHECK(gates_apart(pl));
  }
}

TEST_CASE("the 16-finger CPAL buffer is placed by the heuristic in one row, and routes") {
  auto rules = project_rules();
  auto spec = oxtrel::load_cell(probe_path("PROBE_CPAL_BUF_F16"), rules);
  auto pl = oxtrel::place_one_row(spec, rules).front();
  CHECK(pl.nmos.fingers.size() == 16);
  CHECK_FALSE(pl.nmos.exact);
  CHECK(gates_apart(pl));
  CHECK_NOTHROW(oxtrel::generate(spec, rules));
}

TEST_CASE("every probe routes, and every signal pin keeps two clear access points on its port") {
  auto rules = project_rules();
  for (const char* name : kProbes) {
    auto s = probe(name, rules);
    std::cout << name << ": " << s.width / rules.length("site_width") << " sites, " << s.devices << " devices\n";
    auto spec = oxtrel::load_cell(probe_path(name), rules);
    for (const auto& pin : spec.pins) {
      if (pin.use != "signal") continue;
      CHECK(oxtrel::free_access_points(s, pin.name, rules) >= 2);
      for (const auto& r : s.rects)
        if (r.layer == "Metal1_pin" && r.net == pin.name) CHECK(oxtrel::crowded_points(s, pin.name, r.box, rules) == 0);
    }
  }
}

TEST_CASE("a clock pin is one strap of the template's width over the phase tracks") {
  auto rules = project_rules();
  auto span = rules.range("phi_pin_y");
  for (const char* name : {"PROBE_CPAL_BUF_W1", "PROBE_CPAL_BUF_W4", "PROBE_CPAL_AO21"}) {
    auto s = probe(name, rules);
    std::vector<oxtrel::Box> port;
    for (const auto& r : s.rects)
      if (r.layer == "Metal1_pin" && r.net == "PHI") port.push_back(r.box);
    REQUIRE(port.size() == 1);
    CHECK(port[0].width() >= rules.length("phi_pin_width"));
    CHECK(port[0].y0 <= span.first);
    CHECK(port[0].y1 >= span.second);

    auto lef = oxtrel::write_lef(s, rules, "probe");
    auto pin = lef.substr(lef.find("PIN PHI"), lef.find("END PHI") - lef.find("PIN PHI"));
    CHECK_THAT(pin, ContainsSubstring("USE CLOCK ;"));
    size_t rects = 0;
    for (auto at = pin.find(" RECT "); at != std::string::npos; at = pin.find(" RECT ", at + 1)) ++rects;
    CHECK(rects == 1);
  }
}

TEST_CASE("a clock pin whose strap cannot be drawn is an error naming the pin") {
  auto rules = project_rules();

  // Too wide to clear the gate contacts beside any PHI column
  auto wide = oxtrel::Rules::parse(replaced(rules_text(), "phi_pin_width = 0.29", "phi_pin_width = 0.80"), "w.toml");
  REQUIRE_THROWS_WITH(probe("PROBE_CPAL_BUF_W1", wide), ContainsSubstring("pin PHI has no column where its strap can be drawn"));

  // A clock that reaches no diffusion has nowhere to put a strap
  auto text = read_text(root_path("cells/INV_X1/INV_X1.cell"));
  text = replaced(text, "name = \"A\"\ndirection = \"input\"\nuse = \"signal\"", "name = \"A\"\ndirection = \"input\"\nuse = \"clock\"");
  REQUIRE_THROWS_WITH(oxtrel::generate(oxtrel::parse_cell(text, "c.cell", rules), rules),
                      ContainsSubstring("pin A has no column where its strap can be drawn"));
}

TEST_CASE("a gate on VDD is tied to the VDD rail inside the cell, clear of a TAP's tie") {
  auto rules = project_rules();
  auto s = probe("PROBE_CPAL_BUF_W1", rules);
  auto h = rules.length("height");
  auto tie = rules.lengths("tie_size").at(1) / 2;
  int ties = 0;
  for (const auto& c : s.rects) {
    if (c.layer != "Cont" || c.box.y0 < rules.range("pmos_band").second) continue;
    ++ties;
    CHECK(h - tie - c.box.y1 >= rules.rule("Cnt.e"));
    bool on_rail = false;
    for (const auto& m : s.rects)
      if (m.layer == "Metal1" && m.net == "VDD" && m.box.x0 <= c.box.x0 && c.box.x1 <= m.box.x1 && m.box.y1 >= h)
        on_rail = true;
    CHECK(on_rail);
    for (const auto& p : s.rects)
      if (p.layer == "GatPoly" && p.box.x0 <= c.box.x0 && c.box.x1 <= p.box.x1 && p.box.y0 <= c.box.y0)
        CHECK(h - tie - p.box.y1 >= rules.rule("Gat.d"));
  }
  CHECK(ties == 1);  // N9 and N10 on one poly stripe through both tiers
}

TEST_CASE("no placement tried puts gates of two nets on one poly column") {
  // Rearranging whole parts once put nMOS gate g3 under pMOS gate g2 in this cell
  auto rules = project_rules();
  std::string text = "[cell]\nname = \"R\"\nkind = \"static\"\ninternal = [\"b\", \"c\", \"d\", \"e\", \"f\", \"g2\", \"g3\", \"g5\"]\n"
                     "[[pin]]\nname = \"Y\"\ndirection = \"output\"\nuse = \"signal\"\n"
                     "[[pin]]\nname = \"VDD\"\ndirection = \"inout\"\nuse = \"power\"\n"
                     "[[pin]]\nname = \"VSS\"\ndirection = \"inout\"\nuse = \"ground\"\n";
  struct D {
    const char *name, *type, *drain, *gate, *source;
  };
  for (const D& d : {D{"N0", "nmos", "d", "g5", "c"}, D{"N1", "nmos", "VSS", "g3", "f"}, D{"N2", "nmos", "e", "g2", "VSS"},
                     D{"N3", "nmos", "b", "g3", "Y"}, D{"P4", "pmos", "VDD", "g5", "c"}, D{"P5", "pmos", "Y", "g2", "f"}})
    text += std::string("[[device]]\nname = \"") + d.name + "\"\ntype = \"sg13_hv_" + d.type + "\"\nw = 0.5\nl = " +
            (std::string(d.type) == "nmos" ? "0.45" : "0.4") + "\ndrain = \"" + d.drain + "\"\ngate = \"" + d.gate +
            "\"\nsource = \"" + d.source + "\"\n";
  auto spec = oxtrel::parse_cell(text, "r.cell", rules);
  auto all = oxtrel::place_all(spec, rules);
  REQUIRE_FALSE(all.empty());
  for (const auto& pl : all) CHECK(gates_apart(pl));
}

TEST_CASE("a pMOS row with more orderings than are tried still lines up with the nMOS row") {
  // Six parallel pMOS have more orderings with the fewest breaks than block_orders, so only some are tried
  auto rules = project_rules();
  std::string text = "[cell]\nname = \"NAND6\"\nkind = \"static\"\ninternal = [\"m1\", \"m2\", \"m3\", \"m4\", \"m5\"]\n";
  for (int k = 0; k < 6; ++k) text += "[[pin]]\nname = \"A" + std::to_string(k) + "\"\ndirection = \"input\"\nuse = \"signal\"\n";
  text += "[[pin]]\nname = \"Y\"\ndirection = \"output\"\nuse = \"signal\"\n"
          "[[pin]]\nname = \"VDD\"\ndirection = \"inout\"\nuse = \"power\"\n"
          "[[pin]]\nname = \"VSS\"\ndirection = \"inout\"\nuse = \"ground\"\n";
  for (int k = 0; k < 6; ++k) {
    std::string lower = k == 0 ? "VSS" : "m" + std::to_string(k), upper = k == 5 ? "Y" : "m" + std::to_string(k + 1);
    text += "[[device]]\nname = \"N" + std::to_string(k) + "\"\ntype = \"sg13_hv_nmos\"\nw = 0.8\nl = 0.45\ndrain = \"" + upper +
            "\"\ngate = \"A" + std::to_string(k) + "\"\nsource = \"" + lower + "\"\n";
    text += "[[device]]\nname = \"P" + std::to_string(k) + "\"\ntype = \"sg13_hv_pmos\"\nw = 1.0\nl = 0.4\ndrain = \"Y\"\ngate = \"A" +
            std::to_string(k) + "\"\nsource = \"VDD\"\n";
  }
  auto pl = oxtrel::place(oxtrel::parse_cell(text, "nand6.cell", rules), rules);
  std::cout << "NAND6: " << pl.columns << " columns, " << pl.aligned << " gates aligned\n";
  CHECK(pl.columns == 13);
  CHECK(pl.aligned == 6);
  CHECK_FALSE(pl.pmos.exact);
}

TEST_CASE("a labelled net on one diffusion alone is contacted and labelled") {
  auto rules = project_rules();

  // N5's gate on VSS leaves X on N9's drain alone, as the cut-N5 fault does
  auto text = read_text(root_path("cells/CPAL_BUF/CPAL_BUF.cell"));
  text = replaced(text, "drain = \"Y\"\ngate = \"X\"", "drain = \"Y\"\ngate = \"VSS\"");
  auto shapes = oxtrel::generate(oxtrel::parse_cell(text, "cut.cell", rules), rules);
  bool labelled = std::any_of(shapes.labels.begin(), shapes.labels.end(), [](const auto& l) { return l.text == "X"; });
  bool metal = std::any_of(shapes.rects.begin(), shapes.rects.end(),
                           [](const auto& r) { return r.layer == "Metal1" && r.net == "X"; });
  CHECK(labelled);
  CHECK(metal);
}
