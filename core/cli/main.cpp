// oxtrel command
#include <cstdlib>
#include <fstream>
#include <iomanip>
#include <iostream>
#include <string>
#include <vector>

#include "oxtrel/cellspec.hpp"
#include "oxtrel/generator.hpp"

namespace {

int usage() {
  std::cerr << "usage: oxtrel cell --rules RULES CELL.cell --gds OUT.gds [--lef OUT.lef] [-p NAME=VALUE ...]\n"
               "       oxtrel site --rules RULES --lef OUT.lef\n";
  return 2;
}

void write_file(const std::string& path, const std::string& bytes) {
  std::ofstream out(path, std::ios::binary);
  if (!out) throw oxtrel::Error("cannot write " + path);
  out << bytes;
  if (!out) throw oxtrel::Error("cannot write " + path);
}

}  // namespace

int main(int argc, char** argv) {
  std::vector<std::string> args(argv + 1, argv + argc);
  if (args.empty()) return usage();
  std::string command = args[0], rules_path, cell_path, gds_path, lef_path;
  oxtrel::ParameterValues values;
  try {
    for (size_t k = 1; k < args.size(); ++k) {
      auto next = [&]() -> std::string {
        if (k + 1 >= args.size()) throw oxtrel::Error(args[k] + " needs a value");
        return args[++k];
      };
      if (args[k] == "--rules") rules_path = next();
      else if (args[k] == "--gds") gds_path = next();
      else if (args[k] == "--lef") lef_path = next();
      else if (args[k] == "-p") {
        std::string item = next();
        auto eq = item.find('=');
        char* end = nullptr;
        std::string value = eq == std::string::npos ? "" : item.substr(eq + 1);
        double v = std::strtod(value.c_str(), &end);
        if (eq == std::string::npos || end == value.c_str() || *end)
          throw oxtrel::Error("parameter '" + item + "' is not NAME=VALUE");
        values[item.substr(0, eq)] = v;
      } else if (!args[k].empty() && args[k][0] != '-' && cell_path.empty()) cell_path = args[k];
      else throw oxtrel::Error("unknown argument " + args[k]);
    }
    if (rules_path.empty()) return usage();
    auto rules = oxtrel::Rules::load(rules_path);

    if (command == "site") {
      if (lef_path.empty()) return usage();
      write_file(lef_path, oxtrel::write_site_lef(rules));
      return 0;
    }
    if (command != "cell" || cell_path.empty() || gds_path.empty()) return usage();

    // Build everything before writing anything
    auto spec = oxtrel::load_cell(cell_path, rules, values);
    auto shapes = oxtrel::generate(spec, rules);
    std::string gds = oxtrel::write_gds(shapes, rules);
    std::string lef = lef_path.empty() ? "" : oxtrel::write_lef(shapes, rules, cell_path);
    write_file(gds_path, gds);
    if (!lef_path.empty()) write_file(lef_path, lef);
    double w = rules.to_um(shapes.width), h = rules.to_um(shapes.height);
    std::cout << shapes.name << " devices=" << shapes.devices << std::fixed << std::setprecision(2)
              << " width=" << w << " height=" << h << std::setprecision(4) << " area=" << w * h << "\n";
    return 0;
  } catch (const std::exception& e) {
    std::cerr << "oxtrel: error: " << e.what() << "\n";
    return 1;
  }
}
