// C interface for the PCells
#include "oxtrel/capi.h"

#include <cstdlib>
#include <sstream>

#include "oxtrel/cellspec.hpp"
#include "oxtrel/generator.hpp"

struct oxtrel_cell {
  oxtrel::Shapes shapes;
  std::vector<oxtrel::LayerNumber> rect_layers, label_layers;
};

namespace {
thread_local std::string last_error;
}

extern "C" {

oxtrel_cell* oxtrel_build(const char* cell_text, const char* rules_path, const char* parameters) {
  try {
    if (!cell_text || !rules_path) throw oxtrel::Error("cell text and rules path are needed");
    auto rules = oxtrel::Rules::load(rules_path);
    oxtrel::ParameterValues values;
    if (parameters) {
      std::stringstream in(parameters);
      std::string item;
      while (std::getline(in, item, ';')) {
        if (item.empty()) continue;
        auto eq = item.find('=');
        if (eq == std::string::npos) throw oxtrel::Error("parameter '" + item + "' is not name=value");
        char* end = nullptr;
        std::string value = item.substr(eq + 1);
        double v = std::strtod(value.c_str(), &end);
        if (end == value.c_str() || *end) throw oxtrel::Error("parameter '" + item + "' has no number");
        values[item.substr(0, eq)] = v;
      }
    }
    auto spec = oxtrel::parse_cell(cell_text, "cell source", rules, values);
    auto cell = new oxtrel_cell{oxtrel::generate(spec, rules), {}, {}};
    for (const auto& r : cell->shapes.rects) cell->rect_layers.push_back(rules.layer(r.layer));
    for (const auto& l : cell->shapes.labels) cell->label_layers.push_back(rules.layer(l.layer));
    last_error.clear();
    return cell;
  } catch (const std::exception& e) {
    last_error = e.what();
    return nullptr;
  }
}

void oxtrel_free(oxtrel_cell* cell) { delete cell; }

const char* oxtrel_last_error(void) { return last_error.c_str(); }

const char* oxtrel_name(const oxtrel_cell* cell) { return cell ? cell->shapes.name.c_str() : ""; }

long long oxtrel_width(const oxtrel_cell* cell) { return cell ? cell->shapes.width : 0; }

long long oxtrel_height(const oxtrel_cell* cell) { return cell ? cell->shapes.height : 0; }

int oxtrel_rect_count(const oxtrel_cell* cell) { return cell ? int(cell->shapes.rects.size()) : 0; }

int oxtrel_rect(const oxtrel_cell* cell, int index, int* layer, int* datatype, long long* box) {
  if (!cell || index < 0 || index >= int(cell->shapes.rects.size())) return 0;
  const auto& r = cell->shapes.rects[size_t(index)];
  *layer = cell->rect_layers[size_t(index)].layer;
  *datatype = cell->rect_layers[size_t(index)].datatype;
  box[0] = r.box.x0;
  box[1] = r.box.y0;
  box[2] = r.box.x1;
  box[3] = r.box.y1;
  return 1;
}

int oxtrel_label_count(const oxtrel_cell* cell) { return cell ? int(cell->shapes.labels.size()) : 0; }

int oxtrel_label(const oxtrel_cell* cell, int index, int* layer, int* datatype, long long* xy, const char** text) {
  if (!cell || index < 0 || index >= int(cell->shapes.labels.size())) return 0;
  const auto& l = cell->shapes.labels[size_t(index)];
  *layer = cell->label_layers[size_t(index)].layer;
  *datatype = cell->label_layers[size_t(index)].datatype;
  xy[0] = l.x;
  xy[1] = l.y;
  *text = l.text.c_str();
  return 1;
}

}
