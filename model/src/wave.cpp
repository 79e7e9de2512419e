// ============================================================================
// wave.cpp  ngspice wrdata waveform reader
// ============================================================================
#include "wave.hpp"

#include <algorithm>
#include <cctype>
#include <cerrno>
#include <cmath>
#include <cstdlib>
#include <fstream>
#include <iomanip>
#include <sstream>
#include <stdexcept>

namespace datcor {

namespace {

std::string lower(std::string text) {
  for (char& c : text) c = static_cast<char>(std::tolower(static_cast<unsigned char>(c)));
  return text;
}

std::vector<std::string> split_words(const std::string& line) {
  std::istringstream stream(line);
  std::vector<std::string> words;
  std::string word;
  while (stream >> word) words.push_back(word);
  return words;
}

double parse_number(const std::string& word, const std::string& where) {
  const char* begin = word.c_str();
  char* end = nullptr;
  errno = 0;
  const double value = std::strtod(begin, &end);
  if (end == begin || *end != '\0' || errno == ERANGE || !std::isfinite(value))
    throw std::runtime_error(where + ": not a number: '" + word + "'");
  return value;
}

}  // namespace

// ----------------------------------------------------------------------------
// Access
// ----------------------------------------------------------------------------
const std::vector<double>& Waveform::column(const std::string& name) const {
  const std::string wanted = lower(name);
  for (size_t i = 0; i < names.size(); ++i)
    if (lower(names[i]) == wanted) return columns[i];
  throw std::runtime_error("no vector named '" + name + "' in the waveform");
}

double Waveform::at(const std::string& name, double x) const {
  return interpolate(scale, column(name), x);
}

double interpolate(const std::vector<double>& x, const std::vector<double>& y, double at) {
  if (x.empty() || x.size() != y.size())
    throw std::runtime_error("interpolation over an empty or uneven waveform");
  if (!(at >= x.front() && at <= x.back())) {
    std::ostringstream message;
    message << "time " << at << " lies outside the data [" << x.front() << ", " << x.back() << "]";
    throw std::runtime_error(message.str());
  }

  size_t upper = std::upper_bound(x.begin(), x.end(), at) - x.begin();
  if (upper == x.size()) return y.back();
  const size_t lower_index = upper - 1;
  const double fraction = (at - x[lower_index]) / (x[upper] - x[lower_index]);
  return y[lower_index] + fraction * (y[upper] - y[lower_index]);
}

// ----------------------------------------------------------------------------
// Reader
// ----------------------------------------------------------------------------
Waveform read_wrdata(const std::string& path) {
  std::ifstream file(path);
  if (!file) throw std::runtime_error("cannot open waveform file '" + path + "'");

  Waveform wave;
  std::string line;
  size_t line_number = 0;
  bool have_header = false;

  while (std::getline(file, line)) {
    ++line_number;
    const std::vector<std::string> words = split_words(line);
    if (words.empty()) continue;
    const std::string where = path + ":" + std::to_string(line_number);

    // header
    if (!have_header) {
      if (words.size() < 2) throw std::runtime_error(where + ": header holds no vector names");
      char* end = nullptr;
      std::strtod(words[0].c_str(), &end);
      if (*end == '\0')
        throw std::runtime_error(where + ": first line is numeric, wr_vecnames was not set");
      wave.names.assign(words.begin() + 1, words.end());
      wave.columns.assign(wave.names.size(), {});
      have_header = true;
      continue;
    }

    // data row
    if (words.size() != wave.names.size() + 1) {
      std::ostringstream message;
      message << where << ": " << words.size() << " numbers, expected " << wave.names.size() + 1;
      throw std::runtime_error(message.str());
    }
    const double x = parse_number(words[0], where);
    if (!wave.scale.empty() && !(x > wave.scale.back()))
      throw std::runtime_error(where + ": scale is not strictly increasing"
                               " (ngspice prints 8 digits unless numdgt is set, e.g. set numdgt=12)");
    wave.scale.push_back(x);
    for (size_t i = 0; i < wave.names.size(); ++i)
      wave.columns[i].push_back(parse_number(words[i + 1], where));
  }

  if (!have_header) throw std::runtime_error("waveform file '" + path + "' is empty");
  if (wave.scale.empty()) throw std::runtime_error("waveform file '" + path + "' holds no data rows");
  return wave;
}

// ----------------------------------------------------------------------------
// Writer
// ----------------------------------------------------------------------------
void write_wrdata(const std::string& path, const Waveform& wave) {
  if (wave.columns.size() != wave.names.size())
    throw std::runtime_error("waveform has " + std::to_string(wave.names.size()) + " names but " +
                             std::to_string(wave.columns.size()) + " columns");
  for (const auto& column : wave.columns)
    if (column.size() != wave.scale.size()) throw std::runtime_error("waveform columns are uneven");

  std::ofstream file(path);
  if (!file) throw std::runtime_error("cannot write waveform file '" + path + "'");
  file << "time";
  for (const auto& name : wave.names) file << ' ' << name;
  file << '\n' << std::scientific << std::setprecision(12);
  for (size_t row = 0; row < wave.scale.size(); ++row) {
    file << wave.scale[row];
    for (const auto& column : wave.columns) file << ' ' << column[row];
    file << '\n';
  }
  if (!file) throw std::runtime_error("failed writing waveform file '" + path + "'");
}

}  // namespace datcor
