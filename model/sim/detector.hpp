// ============================================================================
// detector.hpp  half-rate Alexander phase detector
// ============================================================================
#pragma once

#include "ring.hpp"

namespace datcor {

// One half of a period's vote over data, edge and data samples in time
// order. An edge sample that differs from the data before it means the clock
// is late, one that differs from the data after it means early.
struct HalfVote {
  bool late  = false;
  bool early = false;
};

HalfVote half_vote(int before, int edge, int after);

// Up only when late and not early over both halves, dn the other way round.
Drive combine(const HalfVote& first, const HalfVote& second);

// One ck0 period: votes (d0, e0, d1) and (d1, e1, next_d0).
Drive alexander(int d0, int e0, int d1, int e1, int next_d0);

}  // namespace datcor
