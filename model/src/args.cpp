// ============================================================================
// args.cpp  --key value command-line parser
// ============================================================================
#include "args.hpp"

#include <algorithm>
#include <cerrno>
#include <cmath>
#include <cstdio>
#include <cstdlib>
#include <stdexcept>

namespace datcor {

namespace {

double parse_double(const std::string& text, const std::string& what) {
  const char* begin = text.c_str();
  char* end = nullptr;
  errno = 0;
  const double value = std::strtod(begin, &end);
  if (end == begin || *end != '\0' || errno == ERANGE || !std::isfinite(value))
    throw std::runtime_error(what + " is not a number: '" + text + "'");
  return value;
}

std::vector<std::string> split_list(const std::string& text) {
  std::vector<std::string> items;
  size_t start = 0;
  while (start <= text.size()) {
    const size_t comma = std::min(text.find(',', start), text.size());
    const std::string item = text.substr(start, comma - start);
    if (item.empty()) throw std::runtime_error("empty item in list '" + text + "'");
    items.push_back(item);
    start = comma + 1;
  }
  return items;
}

}  // namespace

Args::Args(int argc, const char* const* argv, const std::vector<std::string>& keys) {
  for (int i = 1; i < argc; ++i) {
    const std::string word = argv[i];
    if (word.size() < 3 || word.compare(0, 2, "--") != 0)
      throw std::runtime_error("unexpected argument '" + word + "'");

    const std::string key = word.substr(2);
    if (std::find(keys.begin(), keys.end(), key) == keys.end())
      throw std::runtime_error("unknown option --" + key);
    if (values_.count(key)) throw std::runtime_error("option --" + key + " given twice");

    // A value may start with a single dash (a negative number) but never with two.
    if (i + 1 >= argc || std::string(argv[i + 1]).compare(0, 2, "--") == 0)
      throw std::runtime_error("option --" + key + " needs a value");
    values_[key] = argv[++i];
  }
}

bool Args::has(const std::string& key) const { return values_.count(key) != 0; }

std::string Args::text(const std::string& key) const {
  const auto found = values_.find(key);
  if (found == values_.end()) throw std::runtime_error("missing option --" + key);
  return found->second;
}

double Args::number(const std::string& key) const {
  return parse_double(text(key), "--" + key);
}

double Args::number(const std::string& key, double fallback) const {
  return has(key) ? number(key) : fallback;
}

long long Args::integer(const std::string& key) const {
  const std::string value = text(key);
  const char* begin = value.c_str();
  char* end = nullptr;
  errno = 0;
  const long long result = std::strtoll(begin, &end, 10);
  if (end == begin || *end != '\0' || errno == ERANGE)
    throw std::runtime_error("--" + key + " is not an integer: '" + value + "'");
  return result;
}

std::vector<std::string> Args::list(const std::string& key) const {
  return split_list(text(key));
}

void print_figure(const std::string& name, double value) {
  std::printf("%s = %.10g\n", name.c_str(), value);
}

}  // namespace datcor
