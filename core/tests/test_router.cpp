// Router tests
#include <catch2/catch_test_macros.hpp>
#include <catch2/matchers/catch_matchers_string.hpp>

#include "oxtrel/router.hpp"
#include "support.hpp"

using Catch::Matchers::ContainsSubstring;

namespace {

// A three-site cell of the template height with nothing drawn yet
oxtrel::RouteProblem empty_cell() {
  oxtrel::RouteProblem p;
  p.width = 1440;
  p.height = 6720;
  return p;
}

oxtrel::RouteProblem two_straps(bool walled) {
  auto p = empty_cell();
  p.fixed.push_back({"Metal1", {160, 1000, 320, 2000}, "B"});
  p.fixed.push_back({"Metal1", {1120, 1000, 1280, 2000}, "B"});
  if (walled) {
    p.fixed.push_back({"Metal1", {600, -300, 840, 7000}, "W"});
    p.fixed.push_back({"Metal2", {600, -300, 840, 7000}, "W"});
  }
  p.nets = {"B"};
  return p;
}

}  // namespace

TEST_CASE("two straps of one net are joined") {
  auto result = oxtrel::route(two_straps(false), project_rules());
  REQUIRE_FALSE(result.rects.empty());
  for (const auto& r : result.rects) CHECK(r.net == "B");
}

TEST_CASE("a net that cannot be routed fails with its name") {
  REQUIRE_THROWS_WITH(oxtrel::route(two_straps(true), project_rules()), ContainsSubstring("net B cannot be routed"));
}

TEST_CASE("a pin net reaches two neighbouring access points") {
  auto p = empty_cell();
  p.fixed = {{"Metal1", {640, 3230, 800, 3490}, "A"}};
  p.nets = {"A"};
  p.pin_nets = {"A"};
  auto result = oxtrel::route(p, project_rules());
  auto rules = project_rules();
  auto access = rules.lengths("access_y");
  int covered = 0;
  for (auto y : access)
    for (const auto& r : result.rects)
      if (r.layer == "Metal1" && r.box.contains(720, y)) { ++covered; break; }
  CHECK(covered >= 2);
}

TEST_CASE("two nets fight for one column and are negotiated apart") {
  auto p = empty_cell();
  p.fixed.push_back({"Metal1", {640, 600, 800, 1300}, "P"});
  p.fixed.push_back({"Metal1", {640, 5000, 800, 5900}, "P"});
  p.fixed.push_back({"Metal1", {160, 3230, 320, 3490}, "Q"});
  p.fixed.push_back({"Metal1", {1120, 3230, 1280, 3490}, "Q"});
  p.nets = {"P", "Q"};
  auto result = oxtrel::route(p, project_rules());
  for (const auto& a : result.rects)
    for (const auto& b : result.rects)
      if (a.layer == b.layer && a.net != b.net) CHECK_FALSE(a.box.overlaps(b.box));
}

namespace {

double area_um2(const std::vector<oxtrel::Rect>& rects, const std::string& net) {
  // Pieces in these tests do not overlap, so their areas add up
  double area = 0;
  for (const auto& r : rects)
    if (r.net == net) area += double(r.box.width()) * double(r.box.height()) * 1e-6;
  return area;
}

}  // namespace

TEST_CASE("a Metal1 piece under the minimum area is lengthened") {
  std::vector<oxtrel::Rect> rects = {{"Metal1", {640, 3230, 800, 3490}, "A"}};
  oxtrel::fix_area_and_notches(rects, 1440, project_rules());
  REQUIRE(rects.size() == 1);
  CHECK(rects[0].box.width() == 160);
  CHECK(area_um2(rects, "A") >= 0.09);
}

TEST_CASE("a piece exactly at the minimum area is left alone, one just under is not") {
  std::vector<oxtrel::Rect> at = {{"Metal1", {500, 1000, 700, 1450}, "A"}};
  oxtrel::fix_area_and_notches(at, 1440, project_rules());
  CHECK(at[0].box.y1 == 1450);
  std::vector<oxtrel::Rect> under = {{"Metal1", {500, 1000, 700, 1445}, "A"}};
  oxtrel::fix_area_and_notches(under, 1440, project_rules());
  CHECK(under[0].box.height() > 445);
  CHECK(area_um2(under, "A") >= 0.09);
}

TEST_CASE("a small Metal2 piece is lengthened against the Metal2 minimum") {
  std::vector<oxtrel::Rect> rects = {{"Metal2", {620, 700, 820, 990}, "A"}};
  oxtrel::fix_area_and_notches(rects, 1440, project_rules());
  CHECK(area_um2(rects, "A") >= 0.144);
}

TEST_CASE("a small piece boxed in by other nets fails with its net") {
  std::vector<oxtrel::Rect> rects = {{"Metal1", {640, 3230, 800, 3490}, "A"},
                                     {"Metal1", {0, 3600, 1440, 3800}, "B"},
                                     {"Metal1", {0, 2900, 1440, 3100}, "C"}};
  REQUIRE_THROWS_WITH(oxtrel::fix_area_and_notches(rects, 1440, project_rules()),
                      ContainsSubstring("net A") && ContainsSubstring("minimum area"));
}

TEST_CASE("a notch between two pieces of one net is filled") {
  std::vector<oxtrel::Rect> rects = {{"Metal1", {160, 1000, 320, 2000}, "A"},
                                     {"Metal1", {420, 1000, 580, 2000}, "A"}};
  oxtrel::fix_area_and_notches(rects, 1440, project_rules());
  REQUIRE(rects.size() == 3);
  CHECK(rects[2].box.x0 == 320);
  CHECK(rects[2].box.x1 == 420);
}

TEST_CASE("two nets at exactly their space are left alone") {
  std::vector<oxtrel::Rect> rects = {{"Metal1", {160, 1000, 320, 2000}, "A"},
                                     {"Metal1", {500, 1000, 660, 2000}, "B"}};
  oxtrel::fix_area_and_notches(rects, 1440, project_rules());
  CHECK(rects.size() == 2);
}

TEST_CASE("a crossing goes over on Metal2 outside the phase keep-out") {
  auto p = empty_cell();
  p.fixed.push_back({"Metal1", {160, 3000, 320, 3700}, "B"});
  p.fixed.push_back({"Metal1", {1120, 3000, 1280, 3700}, "B"});
  p.fixed.push_back({"Metal1", {600, -300, 840, 7000}, "W"});
  p.nets = {"B"};
  auto rules = project_rules();
  auto result = oxtrel::route(p, rules);
  int vias = 0, metal2 = 0;
  for (const auto& r : result.rects) {
    if (r.layer == "Via1") ++vias;
    if (r.layer != "Metal2") continue;
    ++metal2;
    CHECK((r.box.y1 <= 2040 || r.box.y0 >= 4680));
  }
  CHECK(vias == 2);
  CHECK(metal2 > 0);
}
