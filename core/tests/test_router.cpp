// Router tests
#include <catch2/catch_test_macros.hpp>
#include <catch2/matchers/catch_matchers_string.hpp>

#include "oxtrel/router.hpp"
#include "support.hpp"

using Catch::Matchers::ContainsSubstring;

namespace {

oxtrel::RouteProblem two_straps(bool walled) {
  oxtrel::RouteProblem p;
  p.width = 1440;
  p.height = 6720;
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
  auto p = two_straps(false);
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
  oxtrel::RouteProblem p;
  p.width = 1440;
  p.height = 6720;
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
