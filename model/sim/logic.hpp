// ============================================================================
// logic.hpp  port of the datcor_logic netlist to the model
// ============================================================================
#pragma once

#include <cstdint>
#include <memory>

namespace datcor {

// FINE_HOLD of datcor_logic, the reset value of fine and of its register
constexpr int fine_hold_code = 100;

struct LogicOutputs {
  int band          = 16;
  int fine          = fine_hold_code;
  int integ         = 32;
  int mon_code      = 0;
  bool pd_en        = false;
  bool lock         = false;
  bool timeout      = false;
  bool rx_valid     = false;
  std::uint16_t rx_word = 0;
  std::uint8_t reg_rdata = 0;

  // frequency detector's start and done, read inside the netlist
  bool window_start = false;
  bool window_done  = false;
};

// Each call sets its inputs and evaluates at once, so a clock call acts as
// an edge with the inputs already in place.
class Logic {
 public:
  virtual ~Logic() = default;

  virtual void set_reset(bool active) = 0;
  virtual void set_register_port(int address, int data, bool write) = 0;
  virtual void set_word_inputs(std::uint8_t data, std::uint8_t edge, std::uint8_t monitor) = 0;
  virtual void ref_clk(bool level) = 0;
  virtual void word_clk(bool level) = 0;
  virtual LogicOutputs outputs() const = 0;
  virtual bool has_registers() const = 0;
};

// Codes set from C++, for the analog part and the ring alone.
class HeldCodes : public Logic {
 public:
  LogicOutputs held;

  void set_reset(bool) override {}
  void set_register_port(int, int, bool) override {}
  void set_word_inputs(std::uint8_t, std::uint8_t, std::uint8_t) override {}
  void ref_clk(bool) override {}
  void word_clk(bool) override {}
  LogicOutputs outputs() const override { return held; }
  bool has_registers() const override { return false; }
};

// The Verilated datcor_logic; throws when the build holds no netlist.
std::unique_ptr<Logic> make_verilated_logic();
bool verilated_logic_built();

}  // namespace datcor
