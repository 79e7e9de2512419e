// ============================================================================
// logic_verilated.cpp  Verilated datcor_logic behind the model's port
// ============================================================================
#include <memory>

#include "Vdatcor_logic.h"
#include "Vdatcor_logic___024root.h"
#include "logic.hpp"
#include "verilated.h"

namespace datcor {

namespace {

class VerilatedLogic : public Logic {
 public:
  VerilatedLogic() : context_(std::make_unique<VerilatedContext>()) {
    context_->randReset(0);
    top_ = std::make_unique<Vdatcor_logic>(context_.get());
    top_->rst_n = 0;
    top_->eval();
  }

  ~VerilatedLogic() override { top_->final(); }

  void set_reset(bool active) override {
    top_->rst_n = active ? 0 : 1;
    top_->eval();
  }

  void set_register_port(int address, int data, bool write) override {
    top_->reg_addr = address & 0xF;
    top_->reg_wdata = data & 0xFF;
    top_->reg_write = write ? 1 : 0;
    top_->eval();
  }

  void set_word_inputs(std::uint8_t data, std::uint8_t edge, std::uint8_t monitor) override {
    top_->rx_data = data;
    top_->rx_edge = edge;
    top_->rx_mon = monitor & 0xF;
  }

  void ref_clk(bool level) override {
    top_->ref_clk = level ? 1 : 0;
    top_->eval();
  }

  void word_clk(bool level) override {
    top_->word_clk = level ? 1 : 0;
    top_->eval();
  }

  LogicOutputs outputs() const override {
    LogicOutputs out;
    out.band = top_->band;
    out.fine = top_->fine;
    out.integ = top_->integ;
    out.mon_code = top_->mon_code;
    out.pd_en = top_->pd_en;
    out.lock = top_->lock;
    out.timeout = top_->timeout;
    out.rx_valid = top_->rx_valid;
    out.rx_word = top_->rx_word;
    out.reg_rdata = top_->reg_rdata;
    out.window_start = top_->rootp->datcor_logic__DOT__fd_start;
    out.window_done = top_->rootp->datcor_logic__DOT__fd_done;
    return out;
  }

  bool has_registers() const override { return true; }

 private:
  std::unique_ptr<VerilatedContext> context_;
  std::unique_ptr<Vdatcor_logic> top_;
};

}  // namespace

std::unique_ptr<Logic> make_verilated_logic() { return std::make_unique<VerilatedLogic>(); }

bool verilated_logic_built() { return true; }

}  // namespace datcor
