// GDS II writer
#include <cmath>
#include <cstring>

#include "oxtrel/generator.hpp"

namespace oxtrel {

namespace {

struct Stream {
  std::string bytes;

  void u16(unsigned v) { bytes.push_back(char((v >> 8) & 0xff)); bytes.push_back(char(v & 0xff)); }
  void i32(std::int64_t v) {
    auto u = std::uint32_t(std::int32_t(v));
    for (int s = 24; s >= 0; s -= 8) bytes.push_back(char((u >> s) & 0xff));
  }
  void record(unsigned type, unsigned data, size_t length) { u16(unsigned(4 + length)); u16((type << 8) | data); }
  void none(unsigned type) { record(type, 0, 0); }
  void shorts(unsigned type, std::initializer_list<int> values) {
    record(type, 2, values.size() * 2);
    for (int v : values) u16(unsigned(v) & 0xffff);
  }
  void ints(unsigned type, const std::vector<std::int64_t>& values) {
    record(type, 3, values.size() * 4);
    for (auto v : values) i32(v);
  }
  void text(unsigned type, std::string s) {
    if (s.size() % 2) s.push_back('\0');
    record(type, 6, s.size());
    bytes += s;
  }
  // GDS eight-byte real: sign, excess-64 base-16 exponent, 56-bit mantissa
  void real8(double v) {
    std::uint64_t out = 0;
    if (v != 0) {
      bool negative = v < 0;
      v = std::fabs(v);
      int exponent = 64;
      while (v >= 1) { v /= 16; ++exponent; }
      while (v < 1.0 / 16) { v *= 16; --exponent; }
      auto mantissa = std::uint64_t(std::llround(v * std::pow(2.0, 56)));
      out = (std::uint64_t(negative) << 63) | (std::uint64_t(exponent) << 56) | mantissa;
    }
    for (int s = 56; s >= 0; s -= 8) bytes.push_back(char((out >> s) & 0xff));
  }
};

}  // namespace

std::string write_gds(const Shapes& shapes, const Rules& rules) {
  Stream g;
  const std::initializer_list<int> no_date = {0, 0, 0, 0, 0, 0, 0, 0, 0, 0, 0, 0};
  g.shorts(0x00, {600});
  g.shorts(0x01, no_date);
  g.text(0x02, "OXTREL");
  g.record(0x03, 5, 16);
  g.real8(1.0 / double(rules.dbu_per_um()));
  g.real8(1e-6 / double(rules.dbu_per_um()));
  g.shorts(0x05, no_date);
  g.text(0x06, shapes.name);
  for (const auto& r : shapes.rects) {
    auto n = rules.layer(r.layer);
    g.none(0x08);
    g.shorts(0x0d, {n.layer});
    g.shorts(0x0e, {n.datatype});
    const Box& b = r.box;
    g.ints(0x10, {b.x0, b.y0, b.x1, b.y0, b.x1, b.y1, b.x0, b.y1, b.x0, b.y0});
    g.none(0x11);
  }
  for (const auto& l : shapes.labels) {
    auto n = rules.layer(l.layer);
    g.none(0x0c);
    g.shorts(0x0d, {n.layer});
    g.shorts(0x16, {n.datatype});
    g.ints(0x10, {l.x, l.y});
    g.text(0x19, l.text);
    g.none(0x11);
  }
  g.none(0x07);
  g.none(0x04);
  return g.bytes;
}

}  // namespace oxtrel
