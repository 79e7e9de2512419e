// ============================================================================
// detector.cpp  half-rate Alexander phase detector
// ============================================================================
#include "detector.hpp"

namespace datcor {

HalfVote half_vote(int before, int edge, int after) { return HalfVote{before != edge, edge != after}; }

Drive combine(const HalfVote& first, const HalfVote& second) {
  const bool late = first.late || second.late;
  const bool early = first.early || second.early;
  if (late && !early) return Drive::up;
  if (early && !late) return Drive::dn;
  return Drive::none;
}

Drive alexander(int d0, int e0, int d1, int e1, int next_d0) {
  return combine(half_vote(d0, e0, d1), half_vote(d1, e1, next_d0));
}

}  // namespace datcor
