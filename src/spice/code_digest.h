#pragma once

namespace amtis {

// SHA-256 over the deck templates and the sources that generate and measure a session, computed
// by cmake/code_digest.cmake when Amtis is built; part of every run folder key
const char *code_digest();

}  // namespace amtis
