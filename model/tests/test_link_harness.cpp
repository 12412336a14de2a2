// =============================================================================
// test_link_harness.cpp -- harness reads of the logic's registers
// =============================================================================
#include "check.hpp"
#include "link_harness.hpp"

using namespace titratedstrobe;
using namespace titratedstrobe::test;

namespace {

// S as the LOCK span view gives it: nine bits sign-extended to sixteen
void span_known_answers() {
    check_near(span_register_ui(0xffa6), -90.0 / 256.0, 1e-12, "reset S, -90");
    check_near(span_register_ui(0x005d), 93.0 / 256.0, 1e-12, "+93");
    check_near(span_register_ui(0x0000), 0.0, 1e-12, "zero");
    check_near(span_register_ui(0x00ff), 255.0 / 256.0, 1e-12, "largest");
    check_near(span_register_ui(0xff00), -1.0, 1e-12, "smallest");
    check_near(span_register_ui(0xffff), -1.0 / 256.0, 1e-12, "-1");
}

// bit 8 and the extension above it disagree
void span_garbled_refused() {
    check_throws([] { span_register_ui(0x01a3); }, "-93 without its extension");
    check_throws([] { span_register_ui(0x0100); }, "bit 8 alone");
    check_throws([] { span_register_ui(0xfe5d); }, "+93 with ones above");
    check_throws([] { span_register_ui(0x8000); }, "sign bit alone");
}

}  // namespace

int main() {
    Suite suite;
    suite.run("span view read as signed Q1.8", span_known_answers);
    suite.run("span view refused without sign extension", span_garbled_refused);
    return suite.finish();
}
